# body_geometry.tcl -- sourced by the switch-body and substrate-tap edits (tests/cases/fault_body_*.tcl,
# fault_subtap_*.tcl), inside Magic through kit/magic/edit.tcl, on the block the case names (SCB_CELL:
# th_plain or th_boot). Leaves the block as the edit cell (an erase acts on its own paint only) and sets:
#   sw      the switch's box;  um  internal units per micron
#   strap   a 0.2 um stretch of the block's own m1 strap from the switch's body tap (its B strip, at the
#           switch's top edge: the switch is placed mirrored) up to the p-tap ring, just above the switch:
#           {x0 y0 x1 y1}, x0..x1 the strap's own width (the block's m1 there, and nothing else of it)
#   vss     the VSS port label's box;  psc  the box of the substrate tap's contact strip under it
set top $::env(SCB_CELL)
load $top
set um [expr {round(1.0 / [cif scale out])}]
select top cell
select cell sw
set sw [box values]
select clear
lassign $sw sx0 sy0 sx1 sy1
box values $sx0 $sy1 $sx1 [expr {$sy1 + $um / 5}]
select area m1
set strap [select bbox]
select clear
lassign $strap a b c d
if {$c - $a <= 0 || $c - $a > $um || $b != $sy1 || $d != $sy1 + $um / 5} {
    error "body_geometry: no single m1 strap just above the switch in $top (found $strap)"
}
findlabel VSS
set vss [box values]
lassign $vss a b c d
box values [expr {$a - $um}] [expr {$b - $um}] [expr {$c + $um}] [expr {$d + $um}]
select area psc
set psc [select bbox]
select clear
lassign $psc a b c d
if {$c - $a <= 0 || $c - $a > 2 * $um || $d - $b > $um} {
    error "body_geometry: no single substrate-tap contact strip at the VSS label of $top (found $psc)"
}
