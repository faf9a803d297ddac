# Planted fault: the guard ring's strap to VDD removed: th_plain's own m1 between the inverters and
# the ring (the VDD rail's run to the ring's n-tap m1, cells/th_plain.tcl "VDD") erased where it
# crosses the gap between inv2 and the ring. Nothing else of th_plain runs on m1 through that gap.
load th_plain
select top cell
lassign [box values] - ty0 - ty1
select cell inv2
set inv [box values]
select cell ring
set ring [box values]
select clear
box values [lindex $inv 2] $ty0 [lindex $ring 0] $ty1
erase m1
