# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/ota.spice, never to the block itself): the OTA's bias cut to a tenth: the IBIAS diode XMB ten times as wide (2 um to 20 um), so the tail XM5 and
# everything mirrored from it carry a tenth.
source [file join [file dirname [info script]] amp_edit.tcl]
set text [amp_scale_w $text XMB 10]
