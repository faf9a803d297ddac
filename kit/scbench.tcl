#!/usr/bin/env tclsh
# scbench: the kit's one command. Usage: tclsh kit/scbench.tcl COMMAND ?ARGS?
#   sim BLOCK ?VIEW ...?   write and run the benches of BLOCK (all views of spec/views.tsv and the ideal)
#   report                 gather all figures into build/report/results.tsv and report.md
#   gate                   hold the figures against spec/ and spec/unmet.tsv; print the unmet list
#   unmet                  print the unmet list
#   pdk                    check the process kit (nokit when unknown or missing)

set kitdir [file dirname [file normalize [info script]]]
foreach f {util pdk spec fft bench pool gate report} { source [file join $kitdir $f.tcl] }
foreach f {drc lvs pex rule layout} {
    if {[file exists [file join $kitdir $f.tcl]]} { source [file join $kitdir $f.tcl] }
}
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
