# Planted fault: a one-grid-step (5 nm) gap across the guard ring's left-wall m1, level with the
# middle of the switch. The two m1 pieces still reach both ends of the switch's span (their bounding
# box spans it), so only a continuity check sees the break.
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
set y [expr {([lindex $sw 1] + [lindex $sw 3]) / 2}]
box values $ox0 $y $px0 [expr {$y + 1}]
erase m1
