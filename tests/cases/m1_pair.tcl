# Sourced by fault_m1_gap_*.tcl with `gap` (um) set: two metal-1 squares 0.5 um a side (0.25 um2,
# met1.6 needs 0.083; met1.1 width 0.14) GAP apart side by side, 2 um beyond the upper-right corner
# of the top cell, where nothing else can meet them. met1.2 asks 0.14 um between them.
load $::env(SCB_CELL)   ;# the fault build's top cell (th_plain or th_boot)
select top cell
lassign [box values] x0 y0 x1 y1
set um [expr {round(1.0 / [cif scale out])}]      ;# internal units per um
set side [expr {$um / 2}]
set g [expr {round($gap * $um)}]
set xa [expr {$x1 + 2 * $um}]
set ya [expr {$y1 + 2 * $um}]
box values $xa $ya [expr {$xa + $side}] [expr {$ya + $side}]
paint m1
set xb [expr {$xa + $side + $g}]
box values $xb $ya [expr {$xb + $side}] [expr {$ya + $side}]
paint m1
