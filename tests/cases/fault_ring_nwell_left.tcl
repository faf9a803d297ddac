# Planted fault: the guard ring's left wall without its nwell (nwell erased along the whole wall).
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
box values {*}[dict get $walls left]
erase nwell
