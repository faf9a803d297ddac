* sci_clk: the integrator's non-overlap clock generator, from CLK alone (high: phi1, low: phi2).
* Two cross-coupled NORs, each followed by its delay chain; each NOR waits for the other phase's last
* tap to fall, so phi2 rises only after phi1 has fallen and phi1e rises only after phi2 has fallen.
*   P1E  phi1 early: the bottom-plate switch and the reset of C2 open first, at a fixed node (VCM, the summing node)
*   P1   phi1: the input switch opens one delay later, its charge going to a capacitor already floating
*   P1B  phi1's complement, for the input switch's pfet (it falls with P1's rise and rises before P1 falls)
*   P2   phi2: C1's charge onto C2
.include clk_inv.spice
.include sci_nor2.spice
.include sci_dly.spice
.subckt sci_clk CLK P1E P1 P1B P2 VDD VSS
XI0 CLK CLKB VDD VSS clk_inv
XN1 CLKB P2 N1 VDD VSS sci_nor2
XD1 N1 A1 VDD VSS sci_dly
XI1 A1 P1E VDD VSS clk_inv
XD2 P1E P1B VDD VSS sci_dly
XI2 P1B P1 VDD VSS clk_inv
XN2 CLK P1 N2 VDD VSS sci_nor2
XD3 N2 A3 VDD VSS sci_dly
XI3 A3 P2 VDD VSS clk_inv
.ends sci_clk
