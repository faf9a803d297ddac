# Planted fault (a deliberate test bug): the guard ring's top wall broken in its n-tap diffusion alone, by a
# one-grid-step (5 nm) cut across the whole wall level with the middle of the switch, inside the
# switch's span. Erasing the n-tap diffusion also takes the n-tap contacts of that step (each holds it); the li
# above them stays.
# Geometry (wall_cut): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[wall_cut top]
erase nsd
