# rule.tcl -- the kit's layout rule, run in Magic (kit/magic/rule.tcl): every sampling switch sw_* of
# a block sits inside a deep n-well and its guard ring (each wall's nwell, n-tap, contacts, li, mcon
# and m1 along the switch's full span, and each of them joining the two walls at every corner: the
# ring closed), the ring's n-tap and the deep n-well are on VDD, the switch's body tap is on VSS, and
# the block's VSS label sits on a substrate tap whose contact is on VSS.
#
#   rule::check CELL BDIR   -> {pass|fail REASONS}, one line printed
#   rule::verdict CELL TEXT OUT LOG   -> the same, of the result TEXT that Magic wrote to OUT (LOG its log)
# A result without END, with a line that is neither PASS nor FAIL, or with no check at all is an error,
# never a verdict.

namespace eval rule {}

proc rule::check {cell bdir} {
    set bdir [file normalize $bdir]
    set out [file join $bdir rule $cell.txt]
    set log [file join $bdir rule $cell.log]
    rule::verdict $cell [layout::step rule.tcl $log [dict create BUILD $bdir CELL $cell] $out] $out $log
}

proc rule::verdict {cell text out log} {
    set lines [split $text \n]
    if {[lindex $lines end] ne "END"} { error "rule $cell: incomplete result in $out; see $log" }
    # every line before END is a PASS or a FAIL: anything else is a garbled result, never a pass
    foreach l [lrange $lines 0 end-1] {
        if {![regexp {^(PASS|FAIL) \S} $l]} { error "rule $cell: unparsed line `$l` in $out; see $log" }
    }
    set fails [lsearch -all -inline -glob $lines FAIL*]
    set n [llength [lsearch -all -glob $lines PASS*]]
    if {[llength $fails] == 0 && $n == 0} { error "rule $cell: no check in $out; see $log" }
    if {[llength $fails]} {
        set v [list fail [join [lmap f $fails { string range $f 5 end }] "; "]]
    } else {
        set v [list pass "$n checks: each switch inside its deep n-well and its closed guard ring, both on VDD, its body tap and the labelled substrate tap on VSS"]
    }
    kit::say "rule $cell: [join $v { }]"
    return $v
}
