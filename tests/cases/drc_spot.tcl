# Sourced by the fault_drc_*.tcl edits: loads the fault build's top cell (th_plain or th_boot) and
# defines `spot_paint LAYER X1 Y1 X2 Y2` and `spot_erase LAYER X1 Y1 X2 Y2`, which paint and erase a rectangle
# given in um from a point 2 um beyond the top cell's upper-right corner, where nothing else can meet
# a shape drawn there. Coordinates are rounded to Magic's internal grid (5 nm): give them on it.
load $::env(SCB_CELL)
select top cell
lassign [box values] x0 y0 x1 y1
namespace eval ::spot {}
set ::spot::um [expr {round(1.0 / [cif scale out])}]      ;# internal units per um
set ::spot::xa [expr {$x1 + 2 * $::spot::um}]
set ::spot::ya [expr {$y1 + 2 * $::spot::um}]
proc spot_box {x1 y1 x2 y2} {
    set u $::spot::um
    box values [expr {$::spot::xa + round($x1 * $u)}] [expr {$::spot::ya + round($y1 * $u)}] \
        [expr {$::spot::xa + round($x2 * $u)}] [expr {$::spot::ya + round($y2 * $u)}]
}
proc spot_paint {layer args} { spot_box {*}$args; paint $layer }
proc spot_erase {layer args} { spot_box {*}$args; erase $layer }
