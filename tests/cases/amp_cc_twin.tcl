# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the twin of cc_tenth, just inside: every MiM unit of Cc redrawn with 0.82 of its capacitance (15.7 um to
# 14.21 um), the largest cut in steps of 0.02 whose phase margin passes at tt (60.3 deg; 0.80 reads 59.4 deg).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_mim $text CZ OUT 0.82]
