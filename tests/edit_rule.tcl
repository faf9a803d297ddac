# edit_rule.tcl -- tests only: a planted layout fault's Magic edit and the layout rule in one Magic process
# (one start of Magic, about 0.5 s, instead of two), for the rule's planted cases (tests/fault_one.tcl,
# the proc fault_rule the test files share). It runs the kit's own two scripts unchanged, one after the other:
# kit/magic/edit.tcl (SCB_SCRIPT on the build's cells, saved again, edit.result) and then
# kit/magic/rule.tcl (the rule on the saved cells, <build>/rule/<cell>.txt), as `layout::magic` would run
# each alone. Each ends with `exit`; here `exit` ends that script's `source` and keeps its code, and the
# process exits with the first non-zero code at the end. The rule does not run after a failed edit.
#   SCB_BUILD=<build> SCB_CELL=<top cell> SCB_SCRIPT=<edit script> magic ... tests/edit_rule.tcl
set scb_here [file join [file dirname [file dirname [file normalize [info script]]]] kit magic]
rename exit scb_exit
proc exit {{code 0}} { set ::scb_code $code; return -code return }
set scb_code 0
source [file join $scb_here edit.tcl]
set res [file join [file normalize $::env(SCB_BUILD)] mag edit.result]
if {$scb_code || ![file exists $res]} { scb_exit 1 }
set f [open $res]; set r [string trim [read $f]]; close $f
if {$r ne "OK"} { scb_exit 1 }
source [file join $scb_here rule.tcl]
scb_exit $scb_code
