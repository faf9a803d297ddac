# Planted fault (a deliberate test bug): the guard ring's top-left corner without its n-tap diffusion: erased over
# the corner's whole box, which lies outside the switch's span on both walls, so each wall still runs
# the span and only the ring's closure is broken. Erasing the n-tap diffusion also takes the n-tap contacts of that step (each holds it); the li
# above them stays.
# Geometry (corner_box): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[corner_box top-left]
erase nsd
