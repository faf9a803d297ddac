# rule.test: the layout rule (kit/magic/rule.tcl) on the built blocks. Planted rule faults, each with
# the reason it must print, and their just-inside twins: tests/cases/faults.tsv (tests/faults.test).

set bdir $::kit::build

test layout-rule-1 {th_plain: the switch inside its deep n-well and guard ring, both on VDD} {
    lindex [rule::check th_plain $bdir] 0
} pass

# Every check the rule promises is made, and passes, on the reference block: coverage, the six
# layers of each of the four walls, each wall's n-tap net and the deep n-well's net.
test layout-rule-2 {th_plain: every check of the rule is made and passes} {
    set got [lmap l [split [string trim [kit::slurp [file join $bdir rule th_plain.txt]]] \n] {
        regsub { \([^)]*\)$} $l {}
    }]
    set want [list "PASS sw: deep n-well covers the switch"]
    foreach side {left right bottom top} {
        foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
            lappend want "PASS sw: guard ring $side wall: $cls along the switch's span"
        }
    }
    foreach side {left right bottom top} { lappend want "PASS sw: guard ring $side wall: n-tap on VDD" }
    lappend want "PASS sw: deep n-well on VDD" END
    expr {[lsort $got] eq [lsort $want] ? "ok" : "got: [join $got { | }]"}
} ok

# A block cell without a switch is refused, not passed: the rule has nothing to hold.
test layout-rule-3 {a cell with no sw_* instance fails the rule} {
    set ::kit::planted "a cell with no switch"
    try { rule::check clk_inv $bdir } finally { set ::kit::planted "" }
} {fail {clk_inv: no sw_* switch instance to check}}

# A layer type the rule does not classify stops it with one line naming the type (a contact or a
# resistor type counted as nothing could make a wall read as missing, or a check pass on nothing).
test layout-rule-4 {an unclassified layer type stops the rule, naming it} {
    set fb [fault_build rule_unclassified - fault_ring_unclassified]
    set msg [failure { rule::check th_plain $fb }]
    set log [kit::slurp [file join $fb rule th_plain.log]]
    list [string match "rule.tcl: Magic wrote no th_plain.txt*" $msg] \
        [regexp -line {^rule\.tcl: FAIL .*holds layer `rmetal1`, which rule\.tcl does not classify.*$} $log]
} {1 1}
