# all.tcl: runs every tests/*.test in one interpreter and ends with the plain line `N passed, N failed`.
# A skipped test counts as failed: nothing may be skipped. Usage: tclsh tests/all.tcl ?-file PATTERN?
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv
# The kit's procs, with failures raised as errors so tests can look at them.
set ::scbench_no_main 1
source [file join $here .. kit scbench.tcl]
set ::kit::raise_errors 1
spec::load
source [file join $here helpers.tcl]

# Every test's outcome, by name, for the ledger of requirements: a line of spec/requirements.tsv that says built
# names the tests that prove it, and those must have run and passed (ledger::proofs, below).
set ::ledger::outcomes {}
set ::ledger::observed {}
rename ::test {}
proc test {name args} {
    set p $tcltest::numTests(Passed)
    set f $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name {*}$args]
    dict set ::ledger::outcomes $name [expr {$tcltest::numTests(Passed) > $p ? "passed" : ($tcltest::numTests(Failed) > $f ? "failed" : "skipped")}]
}
foreach f [tcltest::getMatchingFiles] {
    puts "== [file tail $f]"
    source $f
}
# After every file: each line of the ledger that says built (met, not met, out of reach) was proved by
# its tests in this very run. Only a whole run can say so: a run of some files (-file) leaves it out.
if {[tcltest::configure -file] eq "*.test" && [tcltest::configure -notfile] eq "l.*.test" && [tcltest::configure -match] eq "*"} {
    puts "== the ledger's proofs"
    test ledger-proofs {every line of spec/requirements.tsv that says built was proved by its tests in this run, and what they measured agrees} {
        ledger::proofs [ledger::load] $::ledger::outcomes $::ledger::observed
    } {}
}
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
