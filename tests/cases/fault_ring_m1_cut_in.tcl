# Planted fault, just past the wall rule: the guard ring's left-wall m1 cut by a 0.2 um gap that
# starts one grid step (5 nm) below the switch's top edge, so the m1 wall leaves the last 5 nm of the
# switch's span uncovered. The two m1 pieces still span the side together (their bounding box does).
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set y [expr {[lindex $sw 3] - 1}]
box values $ox0 $y $px0 [expr {$y + $um / 5}]
erase m1
