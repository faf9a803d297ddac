# lvs.test: LVS of the built blocks and cells, and the property tolerance on each side of its limit.
# Planted LVS faults in the layout (a switch 2% narrow and 0.4% narrow, VIN shorted to VOUT, the gate on
# VDD, the VOUT via opened, VIN and VOUT labels swapped, MiM units opened): tests/cases/faults.tsv, run
# by tests/faults.test, each asserting its reason: "topology of CELL: ...", "property errors in CELL:
# ..." or "pins of CELL: ...".

set bdir $::kit::build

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
    set ::kit::planted "schematic switch 2.47 um"
    try { lassign [lvs::run th_plain $bdir [schematic_with_switch_w 2.47]] v why } finally { set ::kit::planted "" }
    list $v [string match "property errors in sw_nmos: w circuit1: 2.5 circuit2: 2.47 *" $why]
} {fail 1}

test layout-lvs-cells {each cell with a schematic of its own matches it too} {
    lmap c {sw_nmos clk_inv cs_array} { lindex [lvs::run $c $bdir] 0 }
} {pass pass pass}

