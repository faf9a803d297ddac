# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the output stage's device halved: the output sink XM7 with half its units (m = mult = 9 to 4.5).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_m $text XM7 0.5]
