# Planted fault: exactly one DRC error. A 0.10 um wide local-interconnect sliver (li.1: 0.17 um) on
# its own, 2 um beyond the upper-right corner of the top cell, where nothing else can meet it.
load $::env(SCB_CELL)   ;# the fault build's top cell (th_plain or th_boot)
select top cell
lassign [box values] x0 y0 x1 y1
set um [expr {round(1.0 / [cif scale out])}]
box values [expr {$x1 + 2 * $um}] [expr {$y1 + 2 * $um}] [expr {$x1 + 2 * $um + $um / 10}] [expr {$y1 + 3 * $um}]
paint li
