# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): one input device mis-sized by 20%: XM1 (on INP) 1.2 times as wide (96 um to 115.2 um).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_w $text XM1 1.2]
