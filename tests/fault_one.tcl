# fault_one.tcl: one planted layout fault of tests/cases/faults.tsv in a process of its own: its cells built
# with its knobs and edit into build/faults/NAME (fault_build), then its named check (fault_check,
# tests/helpers.tcl), as tests/faults.test ran them in its own process; tests/faults.test starts one a case, side
# by side over the pool's workers, and holds each verdict to the case's. The check's lines are printed as it
# prints them (`(planted NAME, expected) ...`); the last line is `verdict VERDICT REASON` as a Tcl list, or
# `verdict error MESSAGE` when the build or the check raised an error.
# A rule case with Magic edits runs the last of them and the rule in one Magic process (the shared proc
# fault_rule), the other edits first (fault_build).
# Usage: tclsh tests/fault_one.tcl NAME ?BASE? (BUILD and PDK_ROOT from the environment, as make test hands
# them on); BASE, a build of the cells without knobs, is copied for a case without knobs or cells_* edits
# (fault_build).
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
        # drc_all runs the DRC gate on every cell of the build: the build of the block's cells alone
        set cells [expr {$check eq "drc_all" ? $block : ""}]
        set edits [expr {$edit eq "-" ? {} : [split $edit ,]}]
        set i [lindex [lsearch -all -not -glob $edits cells_*] end]
        if {$check eq "rule" && $i ne ""} {
            # the last Magic edit and the rule in one Magic process (fault_rule), the other edits before it
            set rest [join [lreplace $edits $i $i] ,]
            set fb [fault_build $name $knobs [expr {$rest eq "" ? "-" : $rest}] $block {} $cells [lindex $argv 1]]
            fault_rule $name [lindex $edits $i] $block $fb
        } else {
            set fb [fault_build $name $knobs $edit $block {} $cells [lindex $argv 1]]
            fault_check $check $block $fb
        }
    }
} v]} { set v [list error $v] }
set ::kit::planted ""
puts [list verdict {*}$v]
exit 0
