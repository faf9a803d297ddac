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

# The releases cut so far (spec/releases.tsv): a list of dicts {commit date what line}. The table must exist
# (a missing or garbled one is refused by name): whether a release was cut decides whether a miss fails CI.
proc ledger::releases {{f {}}} {
    if {$f eq ""} { set f [file join $::kit::spec releases.tsv] }
    set out {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        foreach col {commit date what} {
            if {![dict exists $x $col]} { spec::refuse $f $n $col "no `$col` column (the header names commit, date, what)" }
        }
        if {![regexp {^[0-9a-f]{7,40}$} [dict get $x commit]]} { spec::refuse $f $n commit "`[dict get $x commit]` is not a commit" }
        if {![regexp {^\d{4}-\d{2}-\d{2}$} [dict get $x date]]} { spec::refuse $f $n date "`[dict get $x date]` is not a day YYYY-MM-DD" }
        dict set x line $n
        lappend out $x
    }
    return $out
}

# From the first release on, a miss fails CI: with a release cut, every line of the one list is a problem.
# Returns the problems (none before the first release, whatever the list holds).
proc ledger::after_release {lines releases} {
    if {![llength $releases]} { return {} }
    set first [lindex $releases 0]
    lmap l [ledger::open $lines] {
        format "%s is %s, but a release was cut (%s, %s): from the first release on, a miss fails CI" \
            [dict get $l item] [dict get $l status] [dict get $first commit] [dict get $first date]
    }
}

# CI's bound (the mission's section on CI: "ends within 60 minutes"), on the two cores of the smallest machine.
namespace eval ledger {
    variable ci_bound_s 3600
    variable ci_cores 2
}

# The record of CI's wall time (studies/ci_time.tsv, written by studies/ci_time.tcl): a list of dicts, each
# checked (a commit, a day, whole numbers). A missing or garbled record is refused by name.
proc ledger::ci_times {{f {}}} {
    if {$f eq ""} { set f [file join $::kit::root studies ci_time.tsv] }
    set out {}
    foreach r [kit::read_tsv_numbered $f] {
        lassign $r n x
        foreach col {commit date cores wall_s make_s passed failed rc} {
            if {![dict exists $x $col]} { spec::refuse $f $n $col "no `$col` column" }
            if {$col ni {commit date} && ![regexp {^[0-9]+$} [dict get $x $col]]} { spec::refuse $f $n $col "`[dict get $x $col]` is not a whole number" }
        }
        if {![regexp {^[0-9a-f]{7,40}$} [dict get $x commit]]} { spec::refuse $f $n commit "`[dict get $x commit]` is not a commit" }
        dict set x line $n
        lappend out $x
    }
    if {![llength $out]} { kit::die "ledger: [kit::rel $f] holds no run: CI's time on 2 cores was never measured (make citime)" }
    return $out
}

# The newest run of the record held against CI's bound: on 2 cores, under 3600 s, every test passed, exit 0, of a
# commit in HEAD's history (IN_HISTORY: a command prefix that answers 1 for such a commit). Returns the problems.
proc ledger::ci_time_check {recs in_history} {
    set r [lindex $recs end]
    set c [dict get $r commit]
    set p {}
    if {[dict get $r cores] != $::ledger::ci_cores} { lappend p "$c: measured on [dict get $r cores] cores, not on $::ledger::ci_cores" }
    if {[dict get $r wall_s] >= $::ledger::ci_bound_s} { lappend p "$c: CI took [dict get $r wall_s] s, past its bound of $::ledger::ci_bound_s s (60 minutes)" }
    if {[dict get $r failed] != 0 || [dict get $r passed] == 0 || [dict get $r rc] != 0} {
        lappend p "$c: the run was not green ([dict get $r passed] passed, [dict get $r failed] failed, exit [dict get $r rc])"
    }
    if {![{*}$in_history $c]} { lappend p "$c: not a commit of HEAD's history" }
    return $p
}

# 1 when COMMIT is HEAD or one of its ancestors in the kit's git checkout.
proc ledger::in_history {commit} {
    expr {![catch {exec git -C $::kit::root merge-base --is-ancestor $commit HEAD}]}
}

# The line of ITEM (a dict), or a failure naming it.
proc ledger::line {item {lines {}}} {
    if {![llength $lines]} { set lines [ledger::load] }
    foreach l $lines { if {[dict get $l item] eq $item} { return $l } }
    kit::die "ledger: no line `$item` in [ledger::path]"
}
