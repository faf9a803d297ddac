# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the twin of output_halved, just inside: XM7 with 7 of its 9 units (m = mult = 7), the fewest in steps of half
# a unit whose falling slew and phase margin pass at tt (6.5 misses the falling slew).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_m $text XM7 [expr {7.0 / 9}]]
