# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the twin of bias_tenth, just inside: XMB 1.2 times as wide (2.4 um: the tail at 0.83 of its current), the
# largest cut in steps of 0.1 um whose unity-gain frequency and slew rates pass at tt (2.5 um misses the falling slew).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_w $text XMB 1.2]
