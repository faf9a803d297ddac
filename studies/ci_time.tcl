#!/usr/bin/env tclsh
# ci_time.tcl -- a benchmark, not a test: CI's wall time on two cores, recorded for the ledger's line "CI ends
# within 60 minutes" (spec/requirements.tsv `ci.time`, held by tests/ledger.test against studies/ci_time.tsv).
#
#   tclsh studies/ci_time.tcl ?-cores 0,1? ?-record studies/ci_time.tsv?        (make citime)
#
# Clones the committed HEAD (never the work tree's changes) into a fresh folder, runs `bash .ci/run` there with
# CI=true and an empty HOME, pinned to the given cores by taskset, and appends one line to the record: the
# commit, the day, the cores, the wall time of the whole .ci/run, the time `make test` itself reported, the
# tests' count and the exit status. The log is kept beside the clone (BUILD/studies/ci_time/<commit>.log). The
# record is committed by hand after the run: it is the evidence, measured on this machine, that CI ends within
# its bound; nothing here is a timed test.

set here [file dirname [file dirname [file normalize [info script]]]]
set cores 0,1
set record [file join $here studies ci_time.tsv]
foreach {k v} $argv {
    switch -- $k {
        -cores {
            if {![regexp {^[0-9]+(,[0-9]+)*$} $v]} { puts stderr "ci_time: -cores `$v` is not a list like 0,1"; exit 2 }
            set cores $v
        }
        -record { set record [file normalize $v] }
        default { puts stderr "ci_time: unknown option `$k` (options: -cores LIST -record FILE)"; exit 2 }
    }
}
foreach tool {git taskset bash} {
    if {[auto_execok $tool] eq ""} { puts stderr "nokit: $tool is not on PATH"; exit 1 }
}
set commit [exec git -C $here rev-parse --short HEAD]
set build [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? [file normalize $::env(BUILD)] : [file join $here build]}]
set out [file join $build studies ci_time]
file mkdir $out
set clone [file join $out clone-$commit]
set home [file join $out home-$commit]
file delete -force $clone $home
file mkdir $home
exec git clone -q $here $clone
exec git -C $clone checkout -q $commit
set log [file join $out $commit.log]
set ncores [llength [split $cores ,]]
puts "ci_time: .ci/run of $commit on cores $cores (log $log)"
set t0 [clock milliseconds]
set env(HOME) $home
set env(CI) true
foreach v {BUILD CORNERS JOBS BLOCK BLOCKS SPEC} { unset -nocomplain env($v) }
set rc [catch {exec taskset -c $cores bash [file join $clone .ci run] >& $log} msg]
set wall [expr {([clock milliseconds] - $t0) / 1000}]
set text [read [set fh [open $log]]][close $fh]
set passed -; set failed -; set make_s -
regexp -line {^([0-9]+) passed, ([0-9]+) failed$} [lindex [regexp -all -inline -line {^[0-9]+ passed, [0-9]+ failed$} $text] end] -> passed failed
regexp -line {^CI: make test ended with status [0-9]+ after ([0-9]+) s$} $text -> make_s
set status [expr {$rc ? 1 : 0}]
set line [join [list $commit [clock format [clock seconds] -format %Y-%m-%d -gmt 1] $ncores $wall $make_s $passed $failed $status] \t]
set fh [open $record a]
puts $fh $line
close $fh
puts "ci_time: $commit on $ncores cores: $wall s wall (make test $make_s s), $passed passed, $failed failed, exit $status; recorded in $record"
exit $status
