# Planted fault (a deliberate test bug): the substrate tap under the VSS port label removed: its p-tap
# diffusion erased (its contact strip goes with it, the contact holds the diffusion); the label's li, mcon
# and m1 stay. No p-tap lies under the label.
# Geometry (psc, um): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
lassign $psc x0 y0 x1 y1
box values [expr {$x0 - $um / 2}] [expr {$y0 - $um / 2}] [expr {$x1 + $um / 2}] [expr {$y1 + $um / 2}]
erase psd
