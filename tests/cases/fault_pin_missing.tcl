# Deliberate test bug (planted fault): the VOUT port label of the top cell is erased, so the extracted
# subcircuit has four pins (VDD VSS CLK VIN) against the schematic's five. The VOUT route stays drawn:
# the circuit is whole, only the pin is missing. LVS must fail on the pins.
load $::env(SCB_CELL)   ;# the fault build's top cell (th_plain or th_boot)
select top cell
findlabel VOUT
erase labels
