# A deliberate test bug (a planted twin of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the twin just inside of sci_overlap: phi2 waits for phi1e (the bottom plate's early phase) instead of phi1:
# the input switch (phi1) still conducts when phi2 begins, but C1's top plate is already floating, so its charge is
# kept; the gap between phi1e and phi2 stays.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir sci_clk.spice {
    set re {(?n)^XN2 CLK P1 N2 }
    if {[regexp -all $re $text] != 1} { error "sci_overlap_twin: XN2 not found once" }
    regsub $re $text {XN2 CLK P1E N2 } text
    set text
}
