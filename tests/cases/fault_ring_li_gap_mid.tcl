# Planted fault: a one-grid-step (5 nm) gap across the guard ring's left-wall li, level with the
# middle of the switch. Erasing li there also takes the n-tap contacts and mcons of that slice (each
# holds li); the n-tap diffusion and the m1 stay whole.
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set y [expr {([lindex $sw 1] + [lindex $sw 3]) / 2}]
box values $ox0 $y $px0 [expr {$y + 1}]
erase li
