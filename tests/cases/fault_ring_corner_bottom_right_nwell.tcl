# Planted fault (a deliberate test bug): the guard ring's bottom-right corner without its nwell: erased over
# the corner's whole box, which lies outside the switch's span on both walls, so each wall still runs
# the span and only the ring's closure is broken. The n-tap and everything above it stay.
# Geometry (corner_box): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[corner_box bottom-right]
erase nwell
