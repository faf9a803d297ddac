# Deliberate test bug (planted fault): the switch's gates drawn 0.155 um long against the schematic's
# 0.15 um: 3.28% over their mean, past netgen's 1% length tolerance (one 5 nm grid step is the
# smallest change the layout can make; no drawn length lies inside the tolerance). LVS must fail on
# sw_nmos's l property. Applied to a copy of cells/ (tests/helpers.tcl, cells_edit).
replace sw_nmos.tcl {variable l      0.15 } {variable l      0.155 }
