# Deliberate test bug (a twin just inside the limit): the same m3 ring with a 0.45 x 0.445 um hole
# (0.20025 um2), the smallest hole on the 5 nm grid at or over m3.7's 0.2 um2 with that width. Both
# DRC decks must read it clean.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m3 0 0 1.65 1.645
spot_erase m3 0.6 0.6 1.05 1.045
