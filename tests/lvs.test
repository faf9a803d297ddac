# lvs.test: LVS of the built blocks and cells, the property tolerance on each side of its limit (W and L),
# a finger added, two ports swapped in the schematic's .subckt line, and damaged reports that must fail.
# Planted LVS faults in the layout (a switch 2% narrow and 0.4% narrow, VIN shorted to VOUT, the gate on
# VDD, the VOUT via opened, VIN and VOUT labels swapped, MiM units opened; the switch 1.19% wide and
# 0.995% wide, 0.155 um long, the MiM units 1.09% and 0.90% wide, an active unit drawn as a dummy, the
# VOUT pin missing, an extra pin G, VIN and VOUT out of order): tests/cases/faults.tsv, run
# by tests/faults.test, each asserting its reason: "topology of CELL: ...", "property errors in CELL:
# ..." or "pins of CELL: ...".

set bdir $::kit::build

test layout-lvs-1 {th_plain: unique match, no property errors, pins matched} {
    lrange [lvs::run th_plain $bdir] 0 0
} pass

# netgen's report, its JSON and the extracted netlist of th_plain damaged one way each, read by the
# verdict in a scratch build: a report without a section, cut short or garbled is a fail (or a tool
# error), never a pass. The undamaged copy passes. (Copies of layout-lvs-1's outputs, before the
# tests below run netgen again on other schematics.)
test layout-lvs-garbled {a damaged LVS report, JSON or extracted netlist fails, each for its reason} {
    set d [scratch lvs-garbled]
    set src [file join $bdir lvs]
    set txt [kit::slurp [file join $src th_plain.out]]
    set secs [lvs::sections $txt]
    set final "\nFinal result: Circuits match uniquely.\n"
    set cases [list \
        intact            out  $txt \
        empty             out  "" \
        half              out  [string range $txt 0 [expr {[string length $txt] / 2}]] \
        no_final          out  [regsub -line {^Final result:.*$} $txt {}] \
        no_top_section    out  "[string map [list [dict get $secs th_plain] {}] $txt]$final" \
        no_sw_section     out  [string map [list [dict get $secs sw_nmos] {}] $txt] \
        no_top_pin_rows   out  [regsub {(Circuit 1: th_plain[^\n]*\n-+\|-+\n)(?:[^\n]*\|[^\n]*\n)+(-{20,}\nCell pin lists are equivalent\.\nDevice classes th_plain)} $txt {\1\2}] \
        no_json           json {} \
        json_cut          json [string range [kit::slurp [file join $src th_plain.json]] 0 200] \
        no_subckt_line    spice [regsub -line {^\.subckt th_plain .*$} [kit::slurp [file join $src th_plain.spice]] {}]]
    set res {}
    foreach {name what text} $cases {
        file delete -force [file join $d lvs]
        file mkdir [file join $d lvs]
        foreach ext {out json spice} { file copy [file join $src th_plain.$ext] [file join $d lvs] }
        if {$what eq "json" && $text eq ""} {
            file delete [file join $d lvs th_plain.json]
        } elseif {$name ne "intact"} {
            if {[kit::slurp [file join $d lvs th_plain.$what]] eq $text} { error "layout-lvs-garbled: case $name left the $what as it was" }
            kit::spit [file join $d lvs th_plain.$what] $text
        }
        if {[catch {lvs::verdict th_plain $d} v]} { set v [list error $v] }
        lappend res $name [lrange $v 0 1]
    }
    set bad {}
    foreach {name want reason} {
        intact          pass  {unique match, no property errors, pins VDD VSS CLK VIN VOUT matched}
        empty           fail  {netgen report: no section for *}
        half            fail  {netgen report: no section for *}
        no_final        fail  {netgen report has no final result}
        no_top_section  fail  {netgen report: no section for th_plain}
        no_sw_section   fail  {netgen report: no section for sw_nmos}
        no_top_pin_rows fail  {pins of th_plain: * not matched}
        no_json         fail  {netgen wrote no JSON report}
        json_cut        error *
        no_subckt_line  fail  {pins of th_plain: extracted order '', schematic 'VDD VSS CLK VIN VOUT'}
    } {
        set got [dict get $res $name]
        if {[lindex $got 0] ne $want || ![string match $reason [lindex $got 1]]} { lappend bad "$name: $got" }
    }
    set bad
} {}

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

# A copy of the schematics with both switch fingers at length L.
proc schematic_with_switch_l {l} {
    set d [scratch lvs-l$l]
    foreach f [glob [kit::path cells *.spice]] { file copy $f $d }
    set f [file join $d sw_nmos.spice]
    set txt [kit::slurp $f]
    foreach dev {XS1 XS2} { regsub "($dev \[^\\n\]*) l=0\\.15" $txt "\\1 l=$l" txt }
    kit::spit $f $txt
    return [file join $d th_plain.spice]
}

test layout-lvs-l-inside {a switch 0.995% longer in the schematic (0.1515 against 0.15) is inside netgen's 1% length tolerance: pass} {
    lindex [lvs::run th_plain $bdir [schematic_with_switch_l 0.1515]] 0
} pass

test layout-lvs-l-past {a switch 1.06% longer in the schematic (0.1516 against 0.15), just past the 1% tolerance, fails on the length alone} {
    set ::kit::planted "schematic switch L 0.1516 um"
    try { lassign [lvs::run th_plain $bdir [schematic_with_switch_l 0.1516]] v why } finally { set ::kit::planted "" }
    list $v [string match "property errors in sw_nmos: l circuit1: 0.15 circuit2: 0.1516 *" $why]
} {fail 1}

# Two ports swapped in the schematic's subcircuit line: netgen pairs pins by name and matches; the
# kit reads the order from the schematic compared and fails on it, naming both orders.
test layout-lvs-port-order {the schematic's .subckt line with VIN and VOUT swapped: LVS fails on the pin order} {
    set d [scratch lvs-port-order]
    foreach f [glob [kit::path cells *.spice]] { file copy $f $d }
    set f [file join $d th_plain.spice]
    set txt [kit::slurp $f]
    if {![regsub -line {^\.subckt th_plain VDD VSS CLK VIN VOUT$} $txt {.subckt th_plain VDD VSS CLK VOUT VIN} txt]} { error "no .subckt line to swap" }
    kit::spit $f $txt
    set ::kit::planted "schematic ports VIN and VOUT swapped"
    try { lvs::run th_plain $bdir $f } finally { set ::kit::planted "" }
} {fail {pins of th_plain: extracted order 'VDD VSS CLK VIN VOUT', schematic 'VDD VSS CLK VOUT VIN'}}

# A finger added to the switch in the schematic (three 2.5 um fingers against the layout's two): the
# sky130A setup merges parallel devices by adding their W, so the count shows as the total width,
# 5 against 7.5 um, a property error.
test layout-lvs-finger-added {the schematic's switch with a third parallel finger: LVS fails on the merged width} {
    set d [scratch lvs-finger-added]
    foreach f [glob [kit::path cells *.spice]] { file copy $f $d }
    set f [file join $d sw_nmos.spice]
    set txt [kit::slurp $f]
    if {![regsub -line {^(XS2 VOUT G VIN B sky130_fd_pr__nfet_01v8 w=2\.5 l=0\.15)$} $txt "\\1\nXS3 VOUT G VIN B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15" txt]} { error "no XS2 line" }
    kit::spit $f $txt
    set ::kit::planted "schematic switch with three fingers"
    try { lvs::run th_plain $bdir [file join $d th_plain.spice] } finally { set ::kit::planted "" }
} {fail {property errors in sw_nmos: w circuit1: 5 circuit2: 7.5 (delta=40%, cutoff=1%)}}
