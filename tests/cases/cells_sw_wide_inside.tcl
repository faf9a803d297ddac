# Deliberate test bug (a twin just inside the limit): the switch's fingers drawn 2.525 um wide against
# the schematic's 2.5 um: 0.995% over their mean, inside netgen's 1% width tolerance, the widest the
# 5 nm grid allows inside it. LVS must pass. Applied to a copy of cells/ (tests/helpers.tcl, cells_edit).
replace sw_nmos.tcl {variable w      2.5 } {variable w      2.525 }
