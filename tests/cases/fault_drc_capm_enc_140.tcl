# Deliberate test bug (a twin just inside the limit): the same MiM plate with m3 passing it by capm.3's
# 0.14 um exactly. Both DRC decks must read it clean.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint m3 0 0 2.28 2.28
spot_paint mimcap 0.14 0.14 2.14 2.14
