# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/, never to the block itself): one of C2's two MiM units opened: XC2B's top plate moved off the summing node S
# onto a net of its own (C2 halved, the gain C1/C2 doubled).
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir sci_caps.spice {
    set re {(?n)^XC2B S VOUT }
    if {[regexp -all $re $text] != 1} { error "sci_c2_open: XC2B S VOUT not found once" }
    regsub $re $text {XC2B S_OPEN VOUT } text
    set text
}
