# Deliberate test bug (a twin on the passing side): the same 2 x 2 um n-well holding an n-tap with
# its contact strip, li, mcon and an m1 pad: nwell.4 is met. Both DRC decks must read it clean.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint nwell 0 0 2 2
spot_paint nsubdiff 0.4 0.7 1.6 1.3
spot_paint nsubdiffcont 0.55 0.915 1.45 1.085
spot_paint li 0.47 0.915 1.53 1.085
spot_paint mcon 0.55 0.915 1.45 1.085
spot_paint m1 0.49 0.87 1.51 1.13
