# Deliberate test bug (planted fault): a 2 x 2 um n-well with no tap in it. Magic's drc(full) flags
# it (nwell.4: every n-well must hold a metal-connected n-tap); the KLayout deck has no such rule
# and reads it clean (2 um is over nwell.1's 0.84 width): the DRC gate must fail on Magic's count alone.
source [file join [file dirname [info script]] drc_spot.tcl]
spot_paint nwell 0 0 2 2
