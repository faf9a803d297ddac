# Deliberate test bug (planted fault): an m3 ring whose hole is 0.45 x 0.44 um (0.198 um2), under the
# 0.2 um2 that m3.7 asks of a hole in metal 3. The KLayout deck (sky130A_mr.drc) checks m3.7; Magic's
# sky130A deck has no m3 hole rule (it checks met1.7 and met2.7 only), so Magic reads the cell clean:
# the DRC gate must fail on KLayout's count alone.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m3 0 0 1.65 1.64
spot_erase m3 0.6 0.6 1.05 1.04
