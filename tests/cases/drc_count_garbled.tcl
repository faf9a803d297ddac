# Runs the kit's kit/magic/drc.tcl (SCB_DRC_SCRIPT) in a Magic whose `drc list count total` answers
# "none" instead of a count, as a broken or changed Magic might: the script must stop with one line
# and exit 1 and write no result, never read the answer as 0 (tests/drc.test).
rename ::drc {}
proc ::drc {args} {
    if {$args eq {list count total}} { return none }
    uplevel 1 [list ::magic::drc {*}$args]
}
source $::env(SCB_DRC_SCRIPT)
