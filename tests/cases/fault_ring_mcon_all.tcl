# Planted fault: the guard ring's n-tap does not reach metal 1: every li-to-m1 contact (mcon) of the
# ring erased, on all four walls. The li and m1 rings stay, so the n-tap, its nwell and the deep
# n-well float; LVS cannot see it (the ring has no devices).
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
dict for {side b} $walls { box values {*}$b; erase mcon }
