# Just inside the body rule, twin of fault_body_strap_cut.tcl (a deliberate test edit that must pass): the
# same 0.2 um stretch of the switch's body strap narrowed to m1's minimum width (met1.1, 0.14 um) on its
# centre line: the body tap is still strapped to VSS.
# Geometry (strap, um): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
lassign $strap x0 y0 x1 y1
set n [expr {round(0.14 * $um)}]
set xa [expr {($x0 + $x1 - $n) / 2}]
box values $x0 $y0 $xa $y1
erase m1
box values [expr {$xa + $n}] $y0 $x1 $y1
erase m1
