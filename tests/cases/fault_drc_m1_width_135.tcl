# Deliberate test bug (planted fault): an m1 line 0.135 um wide and 1 um long, one 5 nm grid step under
# met1.1's 0.14 um width (its area, 0.135 um2, is over met1.6's 0.083). Both DRC decks must flag the width.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m1 0 0 0.135 1
