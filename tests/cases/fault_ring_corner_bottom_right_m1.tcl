# Planted fault (a deliberate test bug): the guard ring's bottom-right corner without its m1: erased over
# the corner's whole box, which lies outside the switch's span on both walls, so each wall still runs
# the span and only the ring's closure is broken. Erasing m1 also takes the mcons of that step (each holds m1); the li stays.
# Geometry (corner_box): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[corner_box bottom-right]
erase m1
