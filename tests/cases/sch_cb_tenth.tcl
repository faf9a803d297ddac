# The bootstrap capacitor cut to a tenth: each unit's (W + 0.15)(L + 0.15) a tenth of 3.65 x 3.65 um,
# so W = L = 1.0 um (1.154^2 = 1.332 = 13.32 / 10).
set n [regsub -all {(XCB\d+ Y X sky130_fd_pr__cap_mim_m3_1) w=3.5 l=3.5} $text {\1 w=1.004 l=1.004} text]
if {$n != 4} { error "sch_cb_tenth: $n bootstrap units found, 4 expected" }
