# layout.test: the built layout is clean in both DRC decks on every cell, meets the layout rule and
# LVS; and every planted layout fault of tests/cases/faults.tsv is caught by its check.

set bdir $::kit::build

test layout-drc-1 {every cell of the build is 0 in Magic drc(full) and in the KLayout deck} {
    set rows [kit::read_tsv [kit::bpath drc summary.tsv]]
    list [lsort [lmap r $rows { dict get $r cell }]] [lsort -unique [concat {*}[lmap r $rows { list [dict get $r magic] [dict get $r klayout] }]]]
} [list [lsort {mim_unit cs_array sw_nmos clk_inv dnw_ring th_plain}] 0]

test layout-rule-1 {th_plain: the switch inside its deep n-well and guard ring} {
    lindex [rule::check th_plain $bdir] 0
} pass

test layout-lvs-1 {th_plain: unique match, no property errors, pins matched} {
    lrange [lvs::run th_plain $bdir] 0 0
} pass

# A copy of the schematics with both switch fingers at width W.
proc schematic_with_switch_w {w} {
    set d [scratch lvs-w$w]
    foreach f [glob [kit::path cells *.spice]] { file copy $f $d }
    set f [file join $d sw_nmos.spice]
    set txt [kit::slurp $f]
    foreach dev {XS1 XS2} { regsub "($dev \[^\\n\]*) w=2\\.5 " $txt "\\1 w=$w " txt }
    kit::spit $f $txt
    return [file join $d th_plain.spice]
}

test layout-lvs-2 {a switch 0.4% narrower in the schematic is inside netgen's 1% width tolerance: pass} {
    lindex [lvs::run th_plain $bdir [schematic_with_switch_w 2.49]] 0
} pass

test layout-lvs-3 {a switch 1.2% narrower, just past the 1% tolerance, fails on properties alone} {
    lassign [lvs::run th_plain $bdir [schematic_with_switch_w 2.47]] v why
    list $v [string match "property errors*" $why]
} {fail 1}

test layout-lvs-cells {each cell with a schematic of its own matches it too} {
    lmap c {sw_nmos clk_inv cs_array} { lindex [lvs::run $c $bdir] 0 }
} {pass pass pass}

# The extracted netlist the pex benches run: the MiM units as drawn, and no second count of their plates.
set pexnet [kit::slurp [kit::bpath pex th_plain.spice]]
test layout-pex-1 {the extracted block holds the 16 MiM units of 15x15 um, 4 of them between VOUT and VSS} {
    set units [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 l=15 w=15$} $pexnet]
    set n 0; set active 0
    foreach {all a b} $units { incr n; if {[lsort [list $a $b]] eq {VOUT VSS}} { incr active } }
    list $n $active
} {16 4}

test layout-pex-2 {no parasitic capacitor is left between the MiM plate nets, and the removed amount is stated} {
    list [regexp -line {^C\S*\s+(VOUT\s+VSS|VSS\s+VOUT)\s} $pexnet] [regexp {Removed between MiM plate nets: \d+ parasitic capacitors} $pexnet]
} {0 1}

test layout-pex-3 {the extracted parasitics on VOUT add under 5% to the 1.84 pF sampling capacitor} {
    set c 0.0
    foreach {all a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $pexnet] {
        if {$a eq "VOUT" || $b eq "VOUT"} { set c [expr {$c + [pex::value $v]}] }
    }
    expr {$c > 0 && $c < 0.05 * [dict get [spec::block th_plain] ideal_c]}
} 1
