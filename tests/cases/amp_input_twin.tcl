# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the twin of input_missized, just inside: XM1 1.1 times as wide (105.6 um), the largest mis-size in steps of
# 1% whose offset passes at tt (1.12 misses).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_w $text XM1 1.1]
