# rule.tcl -- the kit's layout rule, run in Magic (kit/magic/rule.tcl): every sampling switch sw_* of
# a block sits inside a deep n-well and its guard ring (each wall's nwell, n-tap, contacts, li, mcon
# and m1 along the switch's full span), and the ring's n-tap and the deep n-well are on VDD.
#
#   rule::check CELL BDIR   -> {pass|fail REASONS}, one line printed

namespace eval rule {}

proc rule::check {cell bdir} {
    set bdir [file normalize $bdir]
    set out [file join $bdir rule $cell.txt]
    set log [file join $bdir rule $cell.log]
    set lines [split [layout::step rule.tcl $log [dict create BUILD $bdir CELL $cell] $out] \n]
    if {[lindex $lines end] ne "END"} { error "rule $cell: incomplete result in $out; see $log" }
    set fails [lsearch -all -inline -glob $lines FAIL*]
    set n [llength [lsearch -all -glob $lines PASS*]]
    if {[llength $fails] || $n == 0} {
        set v [list fail [join [lmap f $fails { string range $f 5 end }] "; "]]
    } else {
        set v [list pass "$n checks: each switch inside its deep n-well and guard ring, both on VDD"]
    }
    kit::say "rule $cell: [join $v { }]"
    return $v
}
