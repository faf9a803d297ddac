# Planted fault (a deliberate test bug): the switch's body strap to VSS cut. The block's own m1 strap from
# the switch's body tap (its B strip) up to the p-tap ring, the switch body's only metal way to VSS, is
# erased over 0.2 um just above the switch: the body tap keeps only the isolated p-well's resistance to the
# ring's p-tap. LVS matches it (run on this edit, th_plain and th_boot): the extraction joins the two taps
# through the well.
# Geometry (strap): body_geometry.tcl.
source [file join [file dirname [info script]] body_geometry.tcl]
box values {*}$strap
erase m1
