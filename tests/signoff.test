# signoff.test: each cell of the central block, and each block, is signed off in this run's build: its
# own script (one cell per file), clean in both DRC decks, matched in LVS where it has a schematic, the
# layout rule for the blocks, and the sampling capacitor in common centroid. The ledger of requirements
# (spec/requirements.tsv) names these tests as the proof of its cell and block lines.

set drc_rows [kit::read_tsv [kit::bpath drc summary.tsv]]
set lvs_rows [kit::read_tsv [kit::bpath lvs summary.tsv]]
proc summary_of {rows cell} { lsearch -inline -index 1 -exact [lmap r $rows { list $r [dict get $r cell] }] $cell }

# One cell's sign-off: its script, its .mag in the build, 0/0 in both DRC decks, and LVS pass when it has
# a schematic of its own. Returns the problems.
proc cell_signoff {cell} {
    set p {}
    if {![file readable [kit::path cells $cell.tcl]]} { lappend p "no cells/$cell.tcl" }
    if {![file readable [kit::bpath mag $cell.mag]]} { lappend p "not in this build" }
    set d [summary_of $::drc_rows $cell]
    if {$d eq ""} { lappend p "no DRC of it" } else {
        set d [lindex $d 0]
        if {[dict get $d magic] ne "0" || [dict get $d klayout] ne "0"} { lappend p "DRC [dict get $d magic]/[dict get $d klayout]" }
    }
    if {[file readable [kit::path cells $cell.spice]]} {
        set l [summary_of $::lvs_rows $cell]
        if {$l eq ""} { lappend p "no LVS of it" } elseif {[dict get [lindex $l 0] verdict] ne "pass"} { lappend p "LVS: [dict get [lindex $l 0] reason]" }
    }
    return $p
}

foreach cell {sw_nmos mim_unit clk_inv dnw_ring cs_array boot_net cb_array mim_cb_unit ride_cap mim_ride_unit} {
    test signoff-cell-$cell "$cell: its own script, clean in both DRC decks, LVS where it has a schematic" {
        cell_signoff $cell
    } {}
}

foreach block {th_boot th_plain} {
    test signoff-block-$block "$block: every cell it places signed off, the layout rule passes, LVS of the block passes" {
        set p [cell_signoff $block]
        set f [kit::bpath rule $block.txt]
        if {![file readable $f]} { lappend p "no layout rule of it" } else {
            set t [kit::slurp $f]
            if {[regexp -line {^FAIL} $t] || ![regexp -line {^END$} $t]} { lappend p "layout rule: [join [regexp -all -inline -line {^FAIL.*$} $t] {; }]" }
        }
        # every cell it places is signed off too (no black box of an own cell)
        foreach {- c} [regexp -all -inline -line {^use (\S+)} [kit::slurp [kit::bpath mag $block.mag]]] {
            foreach x [cell_signoff $c] { lappend p "$c: $x" }
        }
        lsort -unique $p
    } {}
}

test signoff-one-cell-per-file {every cell of the build comes from cells/<cell>.tcl and every script makes its own cell} {
    set built [lsort [lmap f [glob [kit::bpath mag *.mag]] { file rootname [file tail $f] }]]
    set scripts [lsort [lmap f [glob [kit::path cells *.tcl]] { file rootname [file tail $f] }]]
    list [expr {$built eq $scripts ? "same" : "built $built, scripts $scripts"}]
} same

# Common centroid: the units on TOP (letter A in cs_array.straps) have the centroid of the whole field,
# and the field's point reflection through that centre maps each of them onto another of them.
test signoff-cs_array-centroid {Cs's active MiM units sit in common centroid with the field} {
    set mag [kit::slurp [kit::bpath mag cs_array.mag]]
    set pos {}
    foreach {all id a b c d e f} [regexp -all -inline {use mim_unit\s+(\S+)\s*\ntimestamp \d+\ntransform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $mag] {
        if {$a != 1 || $b != 0 || $d != 0 || $e != 1} { return "$id is rotated or mirrored: its transform is not a plain offset" }
        dict set pos $id [list $c $f]
    }
    set active {}
    foreach l [split [kit::slurp [kit::bpath mag cs_array.straps]] \n] {
        if {[lindex $l 1] eq "A"} { lappend active [lindex $l 0] }
    }
    if {[llength $active] < 2 || [dict size $pos] < [llength $active]} { return "active [llength $active], units [dict size $pos]" }
    proc mean {pts i} { expr {[tcl::mathop::+ {*}[lmap q $pts { lindex $q $i }]] / double([llength $pts])} }
    set allp [dict values $pos]
    set act [lmap u $active { dict get $pos $u }]
    set cx [mean $allp 0]; set cy [mean $allp 1]
    set p {}
    if {abs([mean $act 0] - $cx) > 0.5 || abs([mean $act 1] - $cy) > 0.5} { lappend p "active centroid [mean $act 0],[mean $act 1] against the field's $cx,$cy" }
    foreach q $act {
        set m [list [expr {2 * $cx - [lindex $q 0]}] [expr {2 * $cy - [lindex $q 1]}]]
        if {[lsearch -exact [lmap r $act { expr {round([lindex $r 0]) == round([lindex $m 0]) && round([lindex $r 1]) == round([lindex $m 1])} }] 1] < 0} { lappend p "no active unit at the reflection of $q" }
    }
    list [llength $active] $p
} {4 {}}
