# Planted fault: the guard ring removed, its deep n-well kept. In dnw_ring every layer of the n-well
# ring and its n-tap ring (nwell, n-tap, contacts, li, mcon, m1 and the NW label) is erased; the
# deep n-well and the p-tap ring (the switch body's only way to VSS) stay. The deep n-well then
# floats: nothing ties it to VDD. (th_plain.ring=0, row ring_removed, drops the deep n-well with it.)
# Geometry (own, pt, walls, sw, um): ring_geometry.tcl.
source [file join [file dirname [info script]] ring_geometry.tcl]
dict for {side b} $walls { box values {*}$b; erase nwell,nsd,nsc,li,mcon,m1; erase labels }
