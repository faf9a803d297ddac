# rule.test: the layout rule (kit/magic/rule.tcl) on the built blocks. Planted rule faults, each with
# the reason it must print, and their just-inside twins: tests/cases/faults.tsv (tests/faults.test).

set bdir $::kit::build

test layout-rule-1 {th_plain: the switch inside its deep n-well and guard ring, both on VDD} {
    lindex [rule::check th_plain $bdir] 0
} pass

# Every check the rule promises is made, and passes: coverage, the six layers of each of the four
# walls, the six layers at each of the four corners (the ring closed), each wall's n-tap net, the deep
# n-well's net, the switch's body tap on VSS and the substrate tap under the VSS label: 56 checks.
proc rule_every_check {block} {
    set got [lmap l [split [string trim [kit::slurp [file join $::kit::build rule $block.txt]]] \n] {
        regsub { \([^)]*\)$} $l {}
    }]
    set want [list "PASS sw: deep n-well covers the switch"]
    foreach side {left right bottom top} {
        foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
            lappend want "PASS sw: guard ring $side wall: $cls along the switch's span"
        }
    }
    foreach {corner a b} {top-left left top top-right right top bottom-left left bottom bottom-right right bottom} {
        foreach cls {nwell nsubdiff nsubdiffcont li mcon m1} {
            lappend want "PASS sw: guard ring $corner corner: $cls joins the $a and $b walls"
        }
    }
    foreach side {left right bottom top} { lappend want "PASS sw: guard ring $side wall: n-tap on VDD" }
    lappend want "PASS sw: deep n-well on VDD" "PASS sw: switch body tap on VSS" \
        "PASS $block: VSS label on a substrate tap whose contact is on VSS" END
    expr {[lsort $got] eq [lsort $want] && [llength $want] == 57 ? "ok" : "got: [join $got { | }]"}
}
test layout-rule-2 {th_plain: every check of the rule is made and passes} {
    rule_every_check th_plain
} ok
# th_boot's result as the sign-off's rule stage wrote it (make signoff runs the rule on every laid-out block).
test layout-rule-2-boot {th_boot: every check of the rule is made and passes} {
    rule_every_check th_boot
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

# The rule's output as Magic wrote it for th_plain (this build's), changed by MAP (a lambda on its text), read by
# rule::verdict, the reader rule::check hands Magic's result to: what it makes of a result cut short or
# garbled. Returns the error it raises.
proc rule_output_as {map} {
    set out [file join $::kit::build rule th_plain.txt]
    failure { rule::verdict th_plain [apply $map [string trim [kit::slurp $out]]] $out [file join $::kit::build rule th_plain.log] }
}

# The same reader on the result unchanged: a pass of every check (the twin of the three below).
test layout-rule-5-twin {the rule's output as written reads as a pass of 56 checks} {
    set out [file join $::kit::build rule th_plain.txt]
    lrange [rule::verdict th_plain [string trim [kit::slurp $out]] $out [file join $::kit::build rule th_plain.log]] 0 end
} {pass {56 checks: each switch inside its deep n-well and its closed guard ring, both on VDD, its body tap and the labelled substrate tap on VSS}}

# A result without its END line (Magic stopped while writing it) is an error, not a verdict.
test layout-rule-5 {the rule's output without END is an error} {
    string match "rule th_plain: incomplete result in *th_plain.txt; see *" \
        [rule_output_as {{t} { join [lrange [split $t \n] 0 end-1] \n }}]
} 1

# A line that is neither PASS nor FAIL (a garbled result) is an error naming it, never a pass.
test layout-rule-6 {a garbled line in the rule's output is an error naming it} {
    string match "rule th_plain: unparsed line `PASX sw: deep n-well covers the switch` in *" \
        [rule_output_as {{t} { string map {"PASS sw: deep n-well covers" "PASX sw: deep n-well covers"} $t }}]
} 1

# A result of END alone holds no check: an error, not a pass on nothing.
test layout-rule-7 {the rule's output with no check is an error} {
    string match "rule th_plain: no check in *" [rule_output_as {{t} { return END }}]
} 1

# A cell of the block missing from the build: Magic would load the parent with an empty cell of the same
# box; the rule stops and names the cell (here the switch, then the ring), and a missing top cell too.
proc rule_missing {cell} {
    set d [scratch rule-missing-$cell]
    file copy [file join $::kit::build mag] [file join $d mag]
    file delete [file join $d mag $cell.mag]
    set msg [failure { rule::check th_plain $d }]
    set log [kit::slurp [file join $d rule th_plain.log]]
    list [string match "rule.tcl: Magic wrote no th_plain.txt*" $msg] \
        [regexp -line {^rule\.tcl: FAIL .*$} $log line] [regsub -all {/[^\s:]+} [expr {[info exists line] ? $line : ""}] BUILD]
}
test layout-rule-8 {the switch's cell missing from the build stops the rule, naming it} {
    rule_missing sw_nmos
} {1 1 {rule.tcl: FAIL cell sw_nmos of th_plain has no sw_nmos.mag in BUILD: the block was not read whole}}
test layout-rule-9 {the guard ring's cell missing from the build stops the rule, naming it} {
    rule_missing dnw_ring
} {1 1 {rule.tcl: FAIL cell dnw_ring of th_plain has no dnw_ring.mag in BUILD: the block was not read whole}}
test layout-rule-10 {the block's own cell missing from the build stops the rule} {
    rule_missing th_plain
} {1 1 {rule.tcl: FAIL no BUILD: build the layout first}}
