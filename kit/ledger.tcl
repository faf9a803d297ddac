# ledger.tcl: the ledger of requirements (spec/requirements.tsv), one line per requirement, and THE ONE LIST: every
# line whose status is not `met`. A binding figure of the central block is a line `BLOCK.ROW.CORNER.VIEW`
# whose truth the gate holds against results.tsv; every other line names the tests that prove it, and
# tests/all.tcl holds the line against what those tests did (ledger::proofs).

namespace eval ledger {
    variable statuses {met {not met} {not built} {out of reach}}
}

proc ledger::path {} {
    file join $::kit::spec requirements.tsv
}

# The ledger's lines, checked: each a dict of item kind status proof best requirement, and `line` (its line
# number). A refusal names file, line and field, as the spec's do.
proc ledger::load {{f {}}} {
    if {$f eq ""} { set f [ledger::path] }
    set out {}
    set seen {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        set item [dict get $x item]
        if {$item eq ""} { spec::refuse $f $n item "empty" }
        if {[dict exists $seen $item]} { spec::refuse $f $n item "`$item` given twice (first on line [dict get $seen $item])" }
        dict set seen $item $n
        set st [dict get $x status]
        if {$st ni $::ledger::statuses} { spec::refuse $f $n status "`$st` is none of [join $::ledger::statuses {, }]" }
        set proof [dict get $x proof]
        if {$st eq "not built" && $proof ne "-"} { spec::refuse $f $n proof "`$proof`, but the line is not built: a line not built names no proof" }
        if {$st ne "not built" && $proof in {- ""}} { spec::refuse $f $n proof "the line says `$st`: it names the tests that prove it" }
        if {$st in {{not met} {out of reach}} && [dict get $x best] in {- ""}} {
            spec::refuse $f $n best "the line says `$st`: give its best measured figure"
        }
        if {[dict get $x kind] eq "row"} { ledger::check_row $f $n $x }
        if {[dict get $x requirement] eq ""} { spec::refuse $f $n requirement "empty: quote the specification" }
        dict set x line $n
        lappend out $x
    }
    return $out
}

# A binding figure's line: BLOCK.ROW.CORNER.VIEW, a central block's binding row at a known corner and view;
# its proof is the gate.
proc ledger::check_row {f n x} {
    set parts [split [dict get $x item] .]
    if {[llength $parts] != 4} { spec::refuse $f $n item "`[dict get $x item]` is not BLOCK.ROW.CORNER.VIEW" }
    lassign $parts block row corner view
    if {![dict exists $::spec::blocks $block]} { spec::refuse $f $n item "unknown block `$block`" }
    if {[dict get $::spec::blocks $block role] ne "central"} { spec::refuse $f $n item "$block is a [dict get $::spec::blocks $block role] block: it gates nothing" }
    if {![dict exists $::spec::rows $row]} { spec::refuse $f $n item "unknown row `$row`" }
    if {[dict get $::spec::rows $row kind] ne "binding"} { spec::refuse $f $n item "row $row is [dict get $::spec::rows $row kind], not binding" }
    if {$corner ni [spec::all_corner_names]} { spec::refuse $f $n item "unknown corner `$corner` (spec/corners.tsv has [spec::all_corner_names])" }
    if {$view ni [spec::view_names]} { spec::refuse $f $n item "unknown view `$view` (spec/views.tsv has [spec::view_names])" }
    if {[dict get $x proof] ni {gate -}} { spec::refuse $f $n proof "a binding figure is proved by the gate: `gate`" }
}

# THE ONE LIST: the lines not met.
proc ledger::open {{lines {}}} {
    if {![llength $lines]} { set lines [ledger::load] }
    lmap l $lines { expr {[dict get $l status] eq "met" ? [continue] : $l} }
}

# The list as CI and `make unmet` print it: a count, then one line an item.
proc ledger::print {{lines {}}} {
    set open [ledger::open $lines]
    set rel [string map [list $::kit::root/ ""] [ledger::path]]
    puts "The one list ($rel, every line not met): [llength $open] [expr {[llength $open] == 1 ? {item} : {items}}]"
    foreach l $open {
        set best [expr {[dict get $l best] eq "-" ? "" : " -- best: [dict get $l best]"}]
        puts [format "  %-22s %-12s %s%s" [dict get $l item] [dict get $l status] [dict get $l requirement] $best]
    }
}

# The binding-figure lines of a block, as key {block row corner view} -> line.
proc ledger::rows {lines} {
    set out {}
    foreach l $lines {
        if {[dict get $l kind] ne "row"} continue
        dict set out [split [dict get $l item] .] $l
    }
    return $out
}

# Hold every line that is built against what its tests did. OUTCOMES: test name -> passed|failed (the
# tests that ran); OBSERVED: item -> {met|not met figures}, what a test measured of a line (a planted
# fault that must be caught, say). A line that says met needs each of its tests run and passed, and no
# observation that it is not met; a line that says not met (or out of reach) needs its tests run and
# passed (they hold the line true) and an observation that it is still not met. Returns the problems.
proc ledger::proofs {lines outcomes observed} {
    set p {}
    foreach l $lines {
        set item [dict get $l item]
        set st [dict get $l status]
        if {$st eq "not built" || [dict get $l proof] eq "gate"} continue
        foreach t [split [dict get $l proof] ,] {
            if {![dict exists $outcomes $t]} { lappend p "$item says $st, but its test $t does not exist or did not run"; continue }
            if {[dict get $outcomes $t] ne "passed"} { lappend p "$item says $st, but its test $t failed" }
        }
        set obs [expr {[dict exists $observed $item] ? [lindex [dict get $observed $item] 0] : ""}]
        if {$st eq "met" && $obs eq "not met"} { lappend p "$item says met, but a test measured it not met: [lindex [dict get $observed $item] 1]" }
        if {$st ne "met" && $obs eq ""} { lappend p "$item says $st, but no test measured it" }
        if {$st ne "met" && $obs eq "met"} { lappend p "$item is now met ([lindex [dict get $observed $item] 1]): mark it met in spec/requirements.tsv" }
    }
    return $p
}

# What a test measured of a line (tests only): ITEM met or not met, with the figures that say so.
proc ledger::observe {item verdict figures} {
    if {$verdict ni {met {not met}}} { error "ledger::observe: verdict `$verdict` is neither met nor not met" }
    dict set ::ledger::observed $item [list $verdict $figures]
}

# The line of ITEM (a dict), or a failure naming it.
proc ledger::line {item {lines {}}} {
    if {![llength $lines]} { set lines [ledger::load] }
    foreach l $lines { if {[dict get $l item] eq $item} { return $l } }
    kit::die "ledger: no line `$item` in [ledger::path]"
}
