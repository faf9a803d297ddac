# A deliberate test bug for tests/gatenode.test, applied to th_boot.spice in a copy of cells/ (TEXT holds its
# text): the names of nets G and X traded inside the subcircuit th_boot, the schematic's form of the layout's
# two labels swapped (fault_labels_g_x_swapped.tcl). The circuit is unchanged; the switch's gate net is then
# called X, and the net called G is the bootstrap capacitor's bottom plate, which the gate `G` of
# spec/blocks.tsv would have the benches probe.
set out {}
set inside 0
set n 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+th_boot\M} $line]} { set inside 1 } elseif {[regexp -nocase {^\.ends} $line]} { set inside 0 }
    if {$inside && [regexp -nocase {^x} $line]} {
        set w [regexp -all -inline {\S+} $line]
        set new [concat [lindex $w 0] [lmap t [lrange $w 1 end] { expr {$t eq "G" ? "X" : ($t eq "X" ? "G" : $t)} }]]
        if {$new ne $w} { incr n }
        set line [join $new " "]
    }
    lappend out $line
}
# the switch XSW, the bootstrap capacitor XCB, the network XBN and the ride capacitor XCR
if {$n != 4} { error "gatenode_sch_swap: $n lines of th_boot carry G or X, not 4" }
set text [join $out \n]
