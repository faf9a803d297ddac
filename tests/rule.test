# rule.test: the layout rule (kit/magic/rule.tcl) on the built blocks. Planted rule faults: tests/faults.test.

set bdir $::kit::build

test layout-rule-1 {th_plain: the switch inside its deep n-well and guard ring} {
    lindex [rule::check th_plain $bdir] 0
} pass

