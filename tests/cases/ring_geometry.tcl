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

# For the per-wall and per-corner edits (fault_ring_wall_*, fault_ring_corner_*, fault_ring_*_twin):
#   ring_layers       the guard ring's six layers, by the names Magic paints and erases them with
#   wall_line SIDE    the across-coordinate of the centre line of SIDE's n-tap contact column (every layer
#                     of the ring is drawn centred on it: cells/dnw_ring.tcl)
#   wall_cut SIDE     one grid step across SIDE's wall (own to pt) level with the middle of the switch
#   corner_box C      the ring's corner C (top-left ...): the part of the ring beyond the p-tap ring's box in
#                     both axes, which lies outside the switch's span on both walls
#   corner_path C     one grid step wide path through corner C along the two walls' centre lines
#   erase_except LAYERS BOX KEEP   erase LAYERS over BOX less the boxes KEEP
set ring_layers {nwell nsd nsc li mcon m1}
proc wall_line {side} {
    upvar #0 walls walls sw sw
    set ym [expr {([lindex $sw 1] + [lindex $sw 3]) / 2}]
    set xm [expr {([lindex $sw 0] + [lindex $sw 2]) / 2}]
    lassign [dict get $walls $side] a b c d
    if {$side in {left right}} { box values $a $ym $c [expr {$ym + 1}] } else { box values $xm $b [expr {$xm + 1}] $d }
    select clear
    select area nsc
    lassign [select bbox] a b c d
    select clear
    if {$a >= $c} { error "wall_line $side: no n-tap contact across the wall" }
    expr {$side in {left right} ? ($a + $c) / 2 : ($b + $d) / 2}
}
proc wall_cut {side} {
    upvar #0 walls walls sw sw
    set ym [expr {([lindex $sw 1] + [lindex $sw 3]) / 2}]
    set xm [expr {([lindex $sw 0] + [lindex $sw 2]) / 2}]
    lassign [dict get $walls $side] a b c d
    expr {$side in {left right} ? [list $a $ym $c [expr {$ym + 1}]] : [list $xm $b [expr {$xm + 1}] $d]}
}
proc corner_box {corner} {
    upvar #0 own own pt pt
    lassign [split $corner -] v h
    lassign $own ox0 oy0 ox1 oy1
    lassign $pt px0 py0 px1 py1
    set x [expr {$h eq "left" ? [list $ox0 $px0] : [list $px1 $ox1]}]
    set y [expr {$v eq "bottom" ? [list $oy0 $py0] : [list $py1 $oy1]}]
    list [lindex $x 0] [lindex $y 0] [lindex $x 1] [lindex $y 1]
}
proc corner_path {corner} {
    lassign [split $corner -] v h
    lassign [corner_box $corner] X0 Y0 X1 Y1
    set cx [wall_line $h]
    set cy [wall_line $v]
    # the box's edges that face the switch's span: the walls' strips leave the corner there
    set yadj [expr {$v eq "top" ? $Y0 : $Y1}]
    set xadj [expr {$h eq "left" ? $X1 : $X0}]
    list [list $cx [expr {min($yadj, $cy)}] [expr {$cx + 1}] [expr {max($yadj, $cy + 1)}]] \
         [list [expr {min($xadj, $cx)}] $cy [expr {max($xadj, $cx + 1)}] [expr {$cy + 1}]]
}
proc box_minus {A B} {
    lassign $A a0 b0 a1 b1
    lassign $B c0 d0 c1 d1
    if {$c1 <= $a0 || $c0 >= $a1 || $d1 <= $b0 || $d0 >= $b1} { return [list $A] }
    set out {}
    if {$c0 > $a0} { lappend out [list $a0 $b0 $c0 $b1] }
    if {$c1 < $a1} { lappend out [list $c1 $b0 $a1 $b1] }
    set m0 [expr {max($a0, $c0)}]; set m1 [expr {min($a1, $c1)}]
    if {$d0 > $b0} { lappend out [list $m0 $b0 $m1 $d0] }
    if {$d1 < $b1} { lappend out [list $m0 $d1 $m1 $b1] }
    return $out
}
proc erase_except {layers B keep} {
    set pieces [list $B]
    foreach K $keep { set pieces [concat {*}[lmap P $pieces { box_minus $P $K }]] }
    foreach P $pieces {
        box values {*}$P
        erase [join $layers ,]
    }
}
