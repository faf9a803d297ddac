# Deliberate test bug (planted fault): the switch's fingers drawn 2.53 um wide against the schematic's
# 2.5 um: |2.53 - 2.5| over their mean is 1.19%, one 5 nm grid step past netgen's 1% width tolerance.
# LVS must fail on sw_nmos's w property. Applied to a copy of cells/ (tests/helpers.tcl, cells_edit).
replace sw_nmos.tcl {variable w      2.5 } {variable w      2.53 }
