# Just inside the layout rule, twin of fault_dnwell_short.tcl: the deep n-well stops one grid step
# (5 nm) outside the right edge of the switch. Everything of dnw_ring's deep n-well right of that
# line is erased; the switch stays covered, so the rule passes.
# Geometry (own, sw): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values [expr {[lindex $sw 2] + 1}] [lindex $own 1] [lindex $own 2] [lindex $own 3]
erase dnwell
