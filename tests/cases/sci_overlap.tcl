# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): phi1 and phi2 overlapping: the non-overlap gap removed from the clock generator (sci_clk.spice): each NOR's
# second input, the other phase's last tap, tied to VSS, so each phase follows CLK alone through its chain and the
# early phase of one overlaps the late end of the other.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir sci_clk.spice {
    foreach {re to} {{(?n)^XN1 CLKB P2 N1 } {XN1 CLKB VSS N1 } {(?n)^XN2 CLK P1 N2 } {XN2 CLK VSS N2 }} {
        if {[regexp -all $re $text] != 1} { error "sci_overlap: `$re` not found once" }
        regsub $re $text $to text
    }
    set text
}
