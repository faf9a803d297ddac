# ring_geometry.tcl -- sourced by the guard-ring and deep-n-well fault edits (tests/cases/fault_*.tcl),
# inside Magic through kit/magic/edit.tcl. Leaves dnw_ring as the edit cell and sets, in dnw_ring's own
# coordinates (the ring is placed unrotated in th_plain):
#   own    the cell's box = the nwell ring's outer edge;  pt  the p-tap ring's outer box
#   walls  left/right/bottom/top boxes of the guard ring (nwell, n-tap, its li, mcon, m1): everything
#          between own and pt
#   sw     the switch's box;  um  internal units per micron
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
set sw [list [expr {[lindex $sw 0] - $dx}] [expr {[lindex $sw 1] - $dy}] [expr {[lindex $sw 2] - $dx}] [expr {[lindex $sw 3] - $dy}]]
select clear
select area psubdiff,psubdiffcont
set pt [select bbox]
select clear
lassign $own ox0 oy0 ox1 oy1
lassign $pt px0 py0 px1 py1
set walls [dict create \
    left   [list $ox0 $oy0 $px0 $oy1] \
    right  [list $px1 $oy0 $ox1 $oy1] \
    bottom [list $px0 $oy0 $px1 $py0] \
    top    [list $px0 $py1 $px1 $oy1]]
set um [expr {round(1.0 / [cif scale out])}]
