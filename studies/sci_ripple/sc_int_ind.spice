* sc_int with ota_ind: the ripple row's attempt `indirect` (spec/sci/ripple_attempts.tsv). cells/sc_int.spice with
* its amplifier replaced by ota_ind.spice (beside it: the drawn OTA with indirect compensation), the switches, clock
* cells and capacitors as drawn. A study netlist: studies/sci_ripple.tcl runs the kit's benches on it as sc_int's
* schematic, from a copy of cells/ with this file as sc_int.spice.
.include ota_ind.spice
.include sci_sw.spice
.include sci_caps.spice
.subckt sc_int VDD VSS CLK VIN VOUT VCM IBIAS
* the switches and the clock generator that drives them
XSW VDD VSS CLK VIN VCM A B S VOUT sci_sw
* C1 from A (bottom plate) to B (top plate); C2 from VOUT (bottom plate) to S (top plate)
XC A B S VOUT sci_caps
* the amplifier: INP on VCM, INN on the summing node S
XA VDD VSS VCM S VOUT IBIAS ota_ind
.ends sc_int
