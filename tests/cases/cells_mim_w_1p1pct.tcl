# Deliberate test bug (planted fault): every 15 um MiM unit (mim_unit) drawn 15.165 um wide against the
# schematic's w=15: 1.09% over their mean, past netgen's 1% tolerance, which the sky130A setup applies
# to w and to l of cap_mim_m3_1 each on its own (not to the area). LVS must fail on cs_array's w
# property. Applied to a copy of cells/ (tests/helpers.tcl, cells_edit).
replace mim_unit.tcl {variable cap_w   15.0 } {variable cap_w   15.165 }
