# Just inside the substrate-tap rule, twin of fault_subtap_contact.tcl (a deliberate test edit that must
# pass): the contact strip under the VSS label cut down to one contact of licon's size (licon.1, 0.17 um
# square) at the strip's end under the label: the labelled tap keeps one contact.
# Geometry (psc, vss, um): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
lassign $psc x0 y0 x1 y1
set n [expr {round(0.17 * $um)}]
set xa [expr {max($x0, [lindex $vss 0])}]
if {$xa > $x0} { box values $x0 $y0 $xa $y1; erase psc }
box values [expr {$xa + $n}] $y0 $x1 $y1
erase psc
