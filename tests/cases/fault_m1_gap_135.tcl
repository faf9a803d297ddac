# Planted fault, just past met1.2 (0.14 um): two metal-1 squares 0.135 um apart, one grid step short.
set gap 0.135
source [file join [file dirname [info script]] m1_pair.tcl]
