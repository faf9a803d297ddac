# Planted fault (a deliberate test bug): the guard ring's bottom wall broken in its n-tap contacts alone, by a
# one-grid-step (5 nm) cut across the whole wall level with the middle of the switch, inside the
# switch's span. The n-tap diffusion and the li of that step stay.
# Geometry (wall_cut): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[wall_cut bottom]
erase nsc
