# drc.tcl -- Magic full DRC of one cell, inside Magic.
#
#   SCB_BUILD=<build dir> SCB_CELL=<cell> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         kit/magic/drc.tcl </dev/null
#
# Reads <build>/mag/<cell>.mag and writes <build>/drc/<cell>.magic.txt:
#   line 1   the error count (an integer, 0 = clean)
#   then     the "drc listall why" listing (rule text, then error boxes in um)
# The count is only valid if the last line reads "END"; Magic exits 0 even on
# a Tcl error, so the caller must check for that line.  A count that is not a
# non-negative integer writes no result file and exits 1 with one line.

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc drcrun {} {
    set bdir [file normalize $::env(SCB_BUILD)]
    set cell $::env(SCB_CELL)
    set magdir [file join $bdir mag]
    set out [file join $bdir drc $cell.magic.txt]
    file mkdir [file dirname $out]
    file delete -force $out
    scb::open_cell $bdir $cell
    # drc(full): the default (fast) style skips nwell.4, the dnwell overlaps,
    # the latch-up tap distances and the licon.16 tap contacts.
    drc style drc(full)
    drc euclidean on
    # The cell's box grown by 10 um: an error area can reach past the cell's edge (a width error on
    # an edge shape spans the rule's distance from that edge), and `drc listall why` lists only the
    # errors inside the box.  Measured: a 0.10 um li sliver at the edge counted 1 and listed none.
    select top cell
    set m [expr {round(10.0 / [cif scale out])}]
    lassign [box values] x1 y1 x2 y2
    box values [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    drc check
    drc catchup
    # An answer that is not a count is a tool failure, never a clean cell: stop without a result.
    set count [drc list count total]
    if {![string is integer -strict $count] || $count < 0} {
        error "$cell: Magic's error count is not a count: '$count'"
    }
    set why [drc listall why]
    set f [open $out w]
    puts $f $count
    foreach {rule boxes} $why {
        puts $f "RULE $rule"
        foreach b $boxes {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * 0.005}]] }
            puts $f "  $um"
        }
    }
    puts $f END
    close $f
    puts "drc.tcl: $cell $count"
}

if {[catch drcrun msg]} {
    puts stderr "drc.tcl: FAIL [string map {\n { | }} $msg]"
    exit 1
}
exit 0
