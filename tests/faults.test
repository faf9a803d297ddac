# faults.test: every planted layout fault of tests/cases/faults.tsv is caught by its named check for the
# reason it names, and every case just inside a limit passes that check. A case that expects `missed` is a
# listed miss: a planted fault the check does not catch yet, held as such (the ledger's fault.NAME says not met).
# A planted fault makes its check print a failure line; those lines are expected (see the banner).
# Each case is built and checked in a process of its own (tests/fault_one.tcl: fault_build, then fault_check
# of tests/helpers.tcl, in build/faults/NAME), the cases side by side over the pool's workers, the DRC cases
# first (each runs both decks; drc_all runs them on every cell of the build); each test holds its case's verdict and reason.

puts "== planted faults: the failure lines printed below are expected; a test fails only when a fault is missed"
set fault_cases [kit::read_tsv [kit::path tests cases faults.tsv]]
# One build of the cells without knobs, copied by every case without knobs or cells_* edits (about 1 s of
# Magic a case saved); a drc_all case builds its block's cells alone.
set fault_base [kit::bpath faults _base]
file delete -force $fault_base
layout::build $fault_base
set fault_cmds {}
foreach first {1 0} {
    foreach f $fault_cases {
        if {[string match drc* [dict get $f check]] == $first} {
            dict set fault_cmds [dict get $f name] [list [info nameofexecutable] [kit::path tests fault_one.tcl] [dict get $f name] $fault_base]
        }
    }
}
set fault_out [child_pool $fault_cmds]

foreach f $fault_cases {
    dict with f {
        lassign [dict get $fault_out $name] fault_rc fault_text
        set fault_lines [split [string trimright $fault_text \n] \n]
        set fault_last [lsearch -inline -glob [lreverse $fault_lines] "verdict *"]
        foreach l $fault_lines { if {$l ne $fault_last} { puts $l } }
        test fault-$name "planted $name ($why): $check on $block says $expect, for `$reason`" {
            if {$fault_rc || $fault_last eq "" || [catch {lassign [lrange $fault_last 1 end] v r}] || $v eq "error"} {
                error "fault $name: exit $fault_rc: [string map {\n { | }} [string trim $fault_text]]"
            }
            if {$expect eq "missed"} {
                # A listed miss: a planted fault no check catches yet. Its line of the ledger, fault.NAME, stands in
                # the one list as not met; the case holds that true (the check still passes it, for `reason`),
                # and fails the day the check catches it, so that the line and the row are set to fail and met.
                if {$v eq "pass" && [string match $reason $r]} {
                    ledger::observe fault.$name "not met" "$check on $block passes it: $r"
                    set r ok
                } else {
                    ledger::observe fault.$name met "$check on $block: $v: $r"
                    set r "now caught ($v: $r): set this row's expect to fail and the ledger's fault.$name to met"
                }
            } elseif {$v eq $expect && [string match $reason $r]} { set r ok } else { set r "$v: $r" }
        } ok
    }
}
puts "== planted faults end"
