# Just inside the wall rule, twin of fault_ring_m1_cut_in.tcl: the same 0.2 um gap in the left-wall
# m1, one grid step (5 nm) above the switch's top edge; the m1 still covers the whole span: passes.
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set y [expr {[lindex $sw 3] + 1}]
box values $ox0 $y $px0 [expr {$y + $um / 5}]
erase m1
