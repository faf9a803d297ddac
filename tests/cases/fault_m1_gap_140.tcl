# Just inside met1.2 (0.14 um): the same two metal-1 squares exactly 0.14 um apart must pass.
set gap 0.14
source [file join [file dirname [info script]] m1_pair.tcl]
