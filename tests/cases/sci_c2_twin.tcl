# A deliberate test bug (a planted twin of tests/cases/sch_faults.tsv, applied by tests/sch_faults.test to a copy of
# cells/): the twin just inside of sci_c2_open: XC2B, one of C2's two MiM units, drawn 0.28% larger in area (C2
# 0.14% up): the gain error grows by about 0.14% and stays just under its limit of 0.2%.
source [file join [file dirname [info script]] sci_edit.tcl]
sci_edit_cell $cdir sci_caps.spice { sci_scale_unit $text XC2B 1.0028 }
