# Deliberate test bug (a twin just inside the limit): the same m1 line at met1.1's 0.14 um exactly.
# Both DRC decks must read it clean.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m1 0 0 0.14 1
