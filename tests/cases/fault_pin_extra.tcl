# Deliberate test bug (planted fault): an extra port, G, on the switch's gate (an internal net of the
# schematic): an m1 square painted in the top cell over the switch's G pad carries a sixth port label,
# so the extracted subcircuit has six pins against the schematic's five. LVS must fail on the pins.
load $::env(SCB_CELL)   ;# the fault build's top cell (th_plain or th_boot)
select top cell
findlabel sw/G          ;# the box on the switch cell's G label, on its m1 gate pad
paint m1
label G FreeSans 40 0 0 0 c m1
port make 6
port use signal
port class inout
