# Planted fault, just past the layout rule: the deep n-well stops one grid step (5 nm) inside the
# right edge of the switch. Everything of dnw_ring's deep n-well right of that line is erased.
# Geometry (own, sw): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values [expr {[lindex $sw 2] - 1}] [lindex $own 1] [lindex $own 2] [lindex $own 3]
erase dnwell
