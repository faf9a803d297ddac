# fault_one.tcl: one planted layout fault of tests/cases/faults.tsv in a process of its own: its cells built
# with its knobs and edit into build/faults/NAME (fault_build), then its named check (fault_check,
# tests/helpers.tcl), as tests/faults.test ran them in its own process; tests/faults.test starts one a case, side
# by side over the pool's workers, and holds each verdict to the case's. The check's lines are printed as it
# prints them (`(planted NAME, expected) ...`); the last line is `verdict VERDICT REASON` as a Tcl list, or
# `verdict error MESSAGE` when the build or the check raised an error.
# A rule case with an edit runs the edit and the rule in one Magic process (the shared proc fault_rule).
# Usage: tclsh tests/fault_one.tcl NAME ?BASE? (BUILD and PDK_ROOT from the environment, as make test hands
# them on); BASE, a build of the cells without knobs, is copied for a case without knobs (fault_build).
set here [file dirname [file normalize [info script]]]
set ::scbench_no_main 1
source [file join $here .. kit scbench.tcl]
set ::kit::raise_errors 1
spec::load
source [file join $here helpers.tcl]

set name [lindex $argv 0]
set case {}
foreach f [kit::read_tsv [kit::path tests cases faults.tsv]] { if {[dict get $f name] eq $name} { set case $f } }
if {$case eq ""} { puts [list verdict error "no case `$name` in tests/cases/faults.tsv"]; exit 1 }
set ::kit::planted $name
if {[catch {
    dict with case {
        if {$check eq "rule" && $edit ne "-"} {
            # the edit and the rule in one Magic process (fault_rule)
            set fb [fault_build $name $knobs - $block {} [lindex $argv 1]]
            fault_rule $name $edit $block $fb
        } else {
            set fb [fault_build $name $knobs $edit $block {} [lindex $argv 1]]
            fault_check $check $block $fb
        }
    }
} v]} { set v [list error $v] }
set ::kit::planted ""
puts [list verdict {*}$v]
exit 0
