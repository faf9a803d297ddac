# rule.tcl -- the kit's layout rule, inside Magic: every sampling switch sits inside a deep n-well
# and its guard ring. The switch is the quiet node of the block: the deep n-well isolates its body
# from the substrate the microcontroller's return currents run in, and the n-tap ring on the
# deep n-well's edge ties the well and catches the carriers that would reach it.
#
#   SCB_BUILD=<build dir> SCB_CELL=<top cell> magic -dnull -noconsole -rcfile <sky130A.magicrc> kit/magic/rule.tcl
#
# For each instance of a cell named sw_* in the top cell (its bounding box S):
#   1. deep n-well spans S: the dnwell paint inside S reaches all four edges of S;
#   2. guard ring: beside each edge of S, between S and the edge of that deep n-well grown by 1 um
#      (the ring's nwell overlaps the dnwell edge by 0.4 um outside), there is an nwell wall and a wall
#      of n-tap contacts, each running past both ends of that edge of S.
# Writes <build>/rule/<cell>.txt: one line per switch and check, PASS or FAIL, then END.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rule {}

# Bounding box of the paint of one layer inside a box (flat cell), or {} when there is none.
proc rule::bbox_of {layer box} {
    select clear
    box values {*}$box
    select area $layer
    set b [select bbox]
    # An empty selection reads as a 1x1 box at the origin.
    if {$b eq {0 0 1 1}} { return {} }
    return $b
}

proc rule::run {} {
    set bdir [file normalize $::env(SCB_BUILD)]
    set cell $::env(SCB_CELL)
    set magdir [file join $bdir mag]
    set out [file join $bdir rule $cell.txt]
    file mkdir [file dirname $out]
    file delete -force $out
    units internal
    scb::open_cell $bdir $cell
    set um [expr {round(1.0 / [cif scale out])}]   ;# internal units per micron
    select top cell
    set switches {}
    foreach use [instance list children] {
        if {[string match sw_* [instance list celldef $use]]} {
            select cell $use
            lappend switches $use [box values]
        }
    }
    # Geometry below is read from a flat copy: `select area` sees only the edit cell's own paint.
    flatten rule__flat
    load rule__flat
    set lines {}
    if {![llength $switches]} { lappend lines "FAIL $cell: no sw_* switch instance to check" }
    foreach {use S} $switches {
        lassign $S x0 y0 x1 y1
        set d [rule::bbox_of dnwell $S]
        if {$d ne $S} {
            lappend lines "FAIL $use: deep n-well does not span the switch (dnwell in [list $S] reads [list $d])"
            continue
        }
        lappend lines "PASS $use: deep n-well spans the switch"
        # The deep n-well around the switch: grow S until the dnwell stops growing (ring reach 50 um).
        set D [rule::bbox_of dnwell [list [expr {$x0 - 50 * $um}] [expr {$y0 - 50 * $um}] [expr {$x1 + 50 * $um}] [expr {$y1 + 50 * $um}]]]
        lassign $D dx0 dy0 dx1 dy1
        set g $um
        set sides [list \
            left   [list [expr {$dx0 - $g}] [expr {$dy0 - $g}] $x0 [expr {$dy1 + $g}]] 1 \
            right  [list $x1 [expr {$dy0 - $g}] [expr {$dx1 + $g}] [expr {$dy1 + $g}]] 1 \
            bottom [list [expr {$dx0 - $g}] [expr {$dy0 - $g}] [expr {$dx1 + $g}] $y0] 0 \
            top    [list [expr {$dx0 - $g}] $y1 [expr {$dx1 + $g}] [expr {$dy1 + $g}]] 0]
        foreach {side strip vertical} $sides {
            foreach layer {nwell nsubdiffcont} what {"nwell wall" "n-tap wall"} {
                set w [rule::bbox_of $layer $strip]
                lassign $w wx0 wy0 wx1 wy1
                set ok [expr {[llength $w] && ($vertical ? ($wy0 <= $y0 && $wy1 >= $y1) : ($wx0 <= $x0 && $wx1 >= $x1))}]
                lappend lines "[expr {$ok ? {PASS} : {FAIL}}] $use: guard ring $what on the $side"
            }
        }
    }
    set f [open $out w]
    foreach l $lines { puts $f $l }
    puts $f END
    close $f
}

if {[catch rule::run msg]} {
    puts stderr "rule.tcl: FAIL $msg"
    exit 1
}
exit 0
