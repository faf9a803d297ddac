# A deliberate test bug (a planted fault of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the OTA's compensation capacitor cut to a tenth inside the integrator: every MiM unit of Cc (CZ to OUT in
# ota.spice) redrawn square with a tenth of its capacitance.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir ota.spice { amp_scale_mim $text CZ OUT 0.1 }
