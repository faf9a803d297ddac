# Deliberate test bug (a twin just inside the limit): every 15 um MiM unit (mim_unit) drawn 15.135 um
# wide against the schematic's w=15: 0.90% over their mean, inside netgen's 1% tolerance on w. LVS
# must pass. Applied to a copy of cells/ (tests/helpers.tcl, cells_edit).
replace mim_unit.tcl {variable cap_w   15.0 } {variable cap_w   15.135 }
