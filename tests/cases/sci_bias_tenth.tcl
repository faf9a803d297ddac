# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the OTA's bias cut to a tenth inside the integrator: the IBIAS diode XMB of ota.spice ten times as wide, so
# the tail it mirrors (and every current mirrored from the tail's side) carries a tenth.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir ota.spice { amp_scale_w $text XMB 10 }
