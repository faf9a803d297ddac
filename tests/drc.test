# drc.test: the built layout is clean in both DRC decks on every cell; the DRC gate fails on a dirty
# cell with one line and exit 1, and a count that does not read as a count is a tool error, never 0, as is
# a KLayout report without its items, of another cell, or from the deck run without FEOL, BEOL or off-grid.
# Planted DRC faults and their just-inside twins: tests/faults.test (run through `scbench drc`), among them
# a rule only KLayout's deck checks (m3.7), one only Magic's checks (nwell.4), a width (met1.1) and an
# enclosure (capm.3) each 5 nm past and at its limit, and a build whose every cell is checked with one dirty.

set bdir $::kit::build

test layout-drc-1 {every cell of the build (every cells/*.tcl) is 0 in Magic drc(full) and in the KLayout deck} {
    set rows [kit::read_tsv [kit::bpath drc summary.tsv]]
    list [lsort [lmap r $rows { dict get $r cell }]] [lsort -unique [concat {*}[lmap r $rows { list [dict get $r magic] [dict get $r klayout] }]]]
} [list [lsort [lmap f [glob [kit::path cells *.tcl]] { file rootname [file tail $f] }]] 0]

# A child's exit code, stdout and stderr apart (the failure line must be the only line on stderr).
proc run_split {args} {
    set errf [file join [scratch drc-stderr] stderr.txt]
    set rc [catch {exec {*}$args 2> $errf} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc $out [string trim [kit::slurp $errf]]]
}
proc one_line {s} { expr {$s ne "" && [llength [split $s \n]] == 1} }

# A scratch build holding a copy of the built mim_unit (the smallest cell).
proc drc_scratch {name} {
    set d [scratch $name]
    file mkdir [file join $d mag] [file join $d gds]
    file copy [kit::bpath mag mim_unit.mag] [file join $d mag]
    file copy [kit::bpath gds mim_unit.gds] [file join $d gds]
    kit::spit [file join $d mag build.result] "OK mim_unit\n"
    return $d
}

test layout-drc-parse-1 {a Magic result whose count does not read as a count is an error, never 0} {
    lmap text [list "" "none\nEND" "-1\nEND" "2.5\nEND" "0\nRULE x (y.1)\n  1 2 3 4" "3\nEND" "0\nRULE w (li.1)\n  0 0 1 1\nEND"] {
        expr {[catch {drc::parse_magic $text} msg] ? "error" : $msg}
    }
} {error error error error error error error}

test layout-drc-parse-2 {a clean and a dirty Magic result read as counts with the rule names} {
    list [drc::parse_magic "0\nEND"] \
        [drc::parse_magic "2\nRULE Metal1 spacing < 0.14um (met1.2)\n  1 2 3 4\n  5 6 7 8\nEND"]
} {{0 {}} {2 {met1.2 2}}}

test layout-drc-parse-3 {a truncated KLayout report is an error; a whole one counts its items by rule} {
    set head {<?xml version="1.0" encoding="utf-8"?><report-database><categories><category><name>poly.1a</name></category><category><name>m1.1</name></category><category><name>m1_OFFGRID</name></category></categories><items>}
    list [catch {drc::parse_klayout "$head<item><category>'m1.2'</category></item>"}] \
        [drc::parse_klayout "$head<item><category>'m1.2'</category></item></items></report-database>"]
} {1 {1 {m1.2 1}}}

# A KLayout report of this build (clk_inv, clean) damaged one way each: only the intact one reads as a
# count; a report without its items section, of another top cell, from a deck run without its FEOL,
# BEOL or off-grid switch (its rules' categories gone, as such a run writes it), or cut short is a
# tool error naming what is wrong.
test layout-drc-klayout-garbled {a damaged KLayout report is a tool error, never 0; the intact one reads 0} {
    set xml [kit::slurp [kit::bpath drc clk_inv.lyrdb]]
    set drop {}
    foreach rule {poly.1a m1.1 m1_OFFGRID} {
        lappend drop $rule [regsub "<category>\\s*<name>[string map {. \\.} $rule]</name>\\s*<description>\[^<\]*</description>\\s*<categories>\\s*</categories>\\s*</category>" $xml {}]
    }
    set res {}
    foreach {name text} [list \
            intact   $xml \
            no_items [regsub {<items>.*</items>} $xml {}] \
            other    [string map {<top-cell>clk_inv</top-cell> <top-cell>sw_nmos</top-cell>} $xml] \
            no_feol  [dict get $drop poly.1a] \
            no_beol  [dict get $drop m1.1] \
            no_grid  [dict get $drop m1_OFFGRID] \
            cut      [string range $xml 0 end-40]] {
        if {$name ne "intact" && $text eq $xml} { error "case $name left the report as it was" }
        lappend res $name [expr {[catch {drc::parse_klayout $text "report" clk_inv} m] ? "error: $m" : $m}]
    }
    set res
} {intact {0 {}} no_items {error: report has no items section} other {error: report is a report of top cell 'sw_nmos', not clk_inv} no_feol {error: report lists no rule poly.1a: the deck ran without feol} no_beol {error: report lists no rule m1.1: the deck ran without beol} no_grid {error: report lists no rule m1_OFFGRID: the deck ran without offgrid} cut {error: report is truncated}}

test layout-drc-magic-count {kit/magic/drc.tcl in a Magic whose count answers `none`: one line, exit 1, no result} {
    set d [drc_scratch drc-garbled]
    lassign [run_split env SCB_BUILD=$d SCB_CELL=mim_unit SCB_DRC_SCRIPT=[kit::path kit magic drc.tcl] \
        magic -dnull -noconsole -rcfile [pdk::magicrc] [kit::path tests cases drc_count_garbled.tcl] </dev/null] rc out err
    list $rc [one_line $err] [string match "drc.tcl: FAIL *not a count*'none'*" $err] [file exists [file join $d drc mim_unit.magic.txt]]
} {1 1 1 0}

test layout-drc-cli-tool {scbench drc on a cell whose GDS KLayout cannot read: a tool error, one line, exit 1} {
    set d [drc_scratch drc-badgds]
    kit::spit [file join $d gds mim_unit.gds] "not a GDS file\n"
    with_build $d {
        lassign [run_split tclsh [kit::path kit scbench.tcl] drc] rc out err
    }
    list $rc [one_line $err] [string match "drc: tool error: drc klayout mim_unit: *" $err]
} {1 1 1}

test layout-drc-cli-cell {scbench drc of a cell the build does not hold: one line, exit 1} {
    lassign [run_split tclsh [kit::path kit scbench.tcl] drc th_plain no_such_cell] rc out err
    list $rc [one_line $err] [string match "drc: no cell `no_such_cell` in *" $err]
} {1 1 1}

test layout-drc-cli-dirty {scbench drc on a build with one DRC error: exit 1, one line naming the cell, counts and rules} {
    set fb [fault_build drc_cli - fault_drc_one]
    with_build $fb {
        lassign [run_split tclsh [kit::path kit scbench.tcl] drc th_plain] rc out err
    }
    list $rc $err [string match "*drc th_plain: magic 1 * klayout 1 *" $out]
} {1 {drc: not clean: th_plain magic 1 (li.1, li.c1) klayout 1 (li.1)} 1}

# Side-by-side DRC jobs never collide on Magic's file locks (kit/magic/common.tcl turns locking off). Every
# cell's two decks started at once, on a copy of the build, two rounds (a count): no tool error, and no
# Magic log that met a lock (`File <X.mag> is already locked by pid N.  Opening read-only.`, seen in five
# of twelve logs of one such round before locking was turned off).
test layout-drc-parallel-locks {the DRC stage under a full parallel load, twice: no tool error, no locked file} {
    set d [scratch drc-parallel]
    file mkdir [file join $d mag] [file join $d gds]
    foreach f [glob [kit::bpath mag *.mag]] { file copy $f [file join $d mag] }
    foreach f [glob [kit::bpath gds *.gds]] { file copy $f [file join $d gds] }
    file copy [kit::bpath mag build.result] [file join $d mag]
    set cells [layout::cells $d]
    set p {}
    foreach round {1 2} {
        if {[catch {drc::run $cells $d [expr {2 * [llength $cells]}]} e]} { lappend p "round $round: $e"; continue }
        foreach log [glob -nocomplain [file join $d drc *.magic.log]] {
            if {[regexp -line {^File <\S+> is already locked.*$} [kit::slurp $log] line]} { lappend p "round $round: [file tail $log]: $line" }
        }
    }
    set p
} {}
