# Just inside the layout rule, twin of fault_dnwell_short.tcl: the deep n-well stops one grid step
# (5 nm) outside the right edge of the switch. Everything of dnw_ring's deep n-well right of that
# line is erased; the switch stays covered, so the rule passes.
load th_plain
select top cell
select cell ring
set ring [box values]
select cell sw
set sw [box values]
load dnw_ring
select top cell
set own [box values]
set dx [expr {[lindex $ring 0] - [lindex $own 0]}]
set dy [expr {[lindex $ring 1] - [lindex $own 1]}]
set xr [expr {[lindex $sw 2] - $dx}]
box values [expr {$xr + 1}] [lindex $own 1] [lindex $own 2] [lindex $own 3]
erase dnwell
