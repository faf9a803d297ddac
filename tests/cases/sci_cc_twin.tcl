# A deliberate test bug (a planted twin of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the twin just inside of sci_cc_tenth: Cc inside the integrator's OTA at 0.27 (every unit of CZ to OUT
# redrawn with 0.27 of its capacitance): the phi2 loop's margin stays above 60 deg.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir ota.spice { amp_scale_mim $text CZ OUT 0.27 }
