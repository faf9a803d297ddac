# Planted fault: a 0.5 x 0.5 um hole in the deep n-well under the middle of the switch. The
# deep n-well's bounding box is unchanged; only exact coverage sees it.
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set cx [expr {([lindex $sw 0] + [lindex $sw 2]) / 2}]
set cy [expr {([lindex $sw 1] + [lindex $sw 3]) / 2}]
box values [expr {$cx - $um / 4}] [expr {$cy - $um / 4}] [expr {$cx + $um / 4}] [expr {$cy + $um / 4}]
erase dnwell
