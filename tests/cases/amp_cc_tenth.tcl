# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the OTA's compensation capacitor cut to a tenth: every MiM unit of Cc (CZ to OUT) redrawn square with a tenth
# of its capacitance (15.7 um to 4.86 um).
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_mim $text CZ OUT 0.1]
