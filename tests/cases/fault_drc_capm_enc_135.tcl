# Deliberate test bug (planted fault): a 2 x 2 um MiM top plate (mimcap) on an m3 plate that passes it
# by 0.135 um on every side, one 5 nm grid step under capm.3's 0.14 um enclosure. Both DRC decks must
# flag the enclosure.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m3 0 0 2.27 2.27
spot_paint mimcap 0.135 0.135 2.135 2.135
