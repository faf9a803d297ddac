# Deliberate test bug (planted fault): the VIN and VOUT ports keep their labels and nets but trade
# their port indices, so the extracted subcircuit line reads VDD VSS CLK VOUT VIN against the
# schematic's VDD VSS CLK VIN VOUT. netgen pairs pins by name and matches; the kit's LVS must fail on
# the order.
load $::env(SCB_CELL)   ;# the fault build's top cell (th_plain or th_boot)
select top cell
port VIN index 5
port VOUT index 4
