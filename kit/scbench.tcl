#!/usr/bin/env tclsh
# scbench: the kit's one command. Usage: tclsh kit/scbench.tcl COMMAND ?ARGS?
#   sim BLOCK ?VIEW ...?   write and run the benches of BLOCK (all views of spec/views.tsv and the ideal)
#   report                 gather all figures into build/report/results.tsv and report.md
#   gate                   hold the figures against spec/ and spec/unmet.tsv; print the unmet list
#   unmet                  print the unmet list
#   pdk                    check the process kit (nokit when unknown or missing)
#   gds                    build every cell from cells/*.tcl into build/mag and build/gds
#   drc                    Magic drc(full) and the KLayout deck on every cell; any error fails
#   rule BLOCK             the layout rule: each switch inside its deep n-well and guard ring
#   lvs BLOCK              Magic extraction against the schematic in netgen, the block and its cells
#   pex BLOCK              extraction with parasitic capacitance into build/pex/BLOCK.spice

set kitdir [file dirname [file normalize [info script]]]
foreach f {util pdk spec fft bench pool gate report layout drc rule lvs pex} { source [file join $kitdir $f.tcl] }
if {[info exists ::env(FORM)] && $::env(FORM) ne ""} { set bench::form $::env(FORM) }

proc cmd_sim {block args} {
    set views $args
    set runs {}
    foreach r [bench::plan $block] {
        lassign $r b view corner be
        if {[llength $views] && $view ni $views} continue
        lappend runs $r
    }
    set dirs {}
    foreach r $runs { lappend dirs [bench::write {*}$r] }
    set t [clock milliseconds]
    pool::run $dirs
    foreach d $dirs { bench::parse $d }
    puts [format "sim %s: %d ngspice runs on %d workers in %.1f s" $block [llength $dirs] \
        [pool::workers] [expr {([clock milliseconds] - $t) / 1000.0}]]
}

proc cmd_report {} {
    set lines [report::write]
    puts "report: [llength $lines] figures in [kit::bpath report results.tsv]"
}

proc cmd_gate {} {
    set f [kit::bpath report results.tsv]
    set results [expr {[file readable $f] ? [kit::read_tsv $f] : {}}]
    gate::print_unmet
    set p [gate::check $results]
    foreach x $p { puts "gate: $x" }
    if {[llength $p]} { kit::die "gate: [llength $p] problems" }
    puts "gate: the measured figures and spec/unmet.tsv agree"
}

proc cmd_unmet {} { gate::print_unmet }

# Layout steps: a tool failure is an error; a check that fails is one line and exit 1.
proc cmd_gds {} { pdk::check; layout::build $::kit::build }

proc cmd_drc {} {
    pdk::check
    set rows {}
    set dirty {}
    foreach cell [layout::cells $::kit::build] {
        set n [drc::both $cell $::kit::build]
        lappend rows [dict create cell $cell magic [dict get $n magic] klayout [dict get $n klayout]]
        if {[dict get $n magic] || [dict get $n klayout]} { lappend dirty "$cell (magic [dict get $n magic], klayout [dict get $n klayout])" }
    }
    kit::write_tsv [kit::bpath drc summary.tsv] {cell magic klayout} $rows
    if {[llength $dirty]} { kit::die "drc: not clean: [join $dirty {, }]" }
    puts "drc: [llength $rows] cells clean in both decks"
}

proc cmd_rule {block} {
    pdk::check
    lassign [rule::check $block $::kit::build] v why
    if {$v ne "pass"} { kit::die "rule $block: $why" }
}

# LVS of the block and of every cell of its layout that has a schematic of its own.
proc cmd_lvs {block} {
    pdk::check
    set bad {}
    foreach cell [layout::cells $::kit::build] {
        if {$cell ne $block && ![file exists [kit::path cells $cell.spice]]} continue
        lassign [lvs::run $cell $::kit::build] v why
        if {$v ne "pass"} { lappend bad "$cell: $why" }
    }
    if {[llength $bad]} { kit::die "lvs: [join $bad {; }]" }
}

proc cmd_pex {block} { pdk::check; spec::block $block; pex::run $block $::kit::build }
proc cmd_pdk {} { puts "kit: [pdk::check]" }

if {[info exists ::scbench_no_main]} return
spec::load
set cmd [lindex $argv 0]
if {$cmd eq "" || [info commands cmd_$cmd] eq ""} {
    kit::die "scbench: unknown command `$cmd` (commands: [lmap c [lsort [info commands cmd_*]] {string range $c 4 end}])"
}
set t0 [clock milliseconds]
if {[catch {cmd_$cmd {*}[lrange $argv 1 end]} msg opts]} {
    if {[string match "wrong # args*" $msg]} { kit::die "scbench $cmd: $msg" }
    return -options $opts $msg
}
if {$cmd ni {unmet pdk}} {
    puts [format "stage %s: %.1f s wall" [join $argv] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
