# Planted fault (a deliberate test bug): the guard ring's top-right corner without its n-tap contacts: erased over
# the corner's whole box, which lies outside the switch's span on both walls, so each wall still runs
# the span and only the ring's closure is broken. The n-tap diffusion and the li of that step stay.
# Geometry (corner_box): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[corner_box top-right]
erase nsc
