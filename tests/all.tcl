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
foreach f [tcltest::getMatchingFiles] {
    puts "== [file tail $f]"
    source $f
}
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
