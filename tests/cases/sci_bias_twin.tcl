# A deliberate test bug (a planted twin of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the twin just inside of sci_bias_tenth: the IBIAS diode XMB of the integrator's OTA 1.35 times as wide (the
# tail at 0.74 of its current): the settling error stays under 0.05%.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir ota.spice { amp_scale_w $text XMB 1.35 }
