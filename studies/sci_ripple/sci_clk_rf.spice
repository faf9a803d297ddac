* sci_clk_rf: the non-overlap clock generator of cells/sci_clk.spice with the three drivers of the switch gates
* (XI1: phi1e, XI2: phi1, XI3: phi2) on VDDF, a node filtered from VDD, for the ripple row's third attempt
* (spec/sci/ripple_attempts.tsv, line `vssref_clk`). A study netlist, not a cell (studies/sci_ripple.tcl). The NORs,
* the delay cells and the input inverter stay on VDD, as drawn.
* Why: the switches' charge and resistance follow their gate's high level (sci_sw_lvt.spice, beside it, has the hand
* analysis). The drivers draw only the gates' charge and their own crossing current, about 100 nA on average, so a
* large resistor costs little headroom: XRF, res_xhigh_po 0.35 x 128 um (0.94 MOhm at 1.8 V across it, .op), and
* ten MiM units of 15 x 15 um to VSS (4.59 pF): tau = 4.3 us against the square's half period of 3.09 us. By hand a
* 50 mV p-p square reaches VDDF as 50 mV x tanh(3.09 / (2 x 4.3)) = 17 mV p-p; simulated in a copy of the ripple
* bench's deck on sc_int_vss_clk.spice that also writes VDDF (the rippled copy's VDDF less the clean copy's, over the
* record) 19.7 mV p-p at tt and 20.2 mV at ss; VDDF's mean sits at 1.707 V at tt and 1.725 V at ss (93 mV and 75 mV
* under VDD); the gates' charge takes 14 mV out of it as phi1 starts and 7 mV as phi2 starts (tt).
* Cost: the MiM units (10 x 225 um2 of plate) and the resistor, and the gates' drive 75 to 93 mV lower. In the
* benches each copy starts from its own operating point, where the drivers draw nothing, and VDDF sags to its mean
* over the first 10 to 20 us (tau 4.3 us), alike in the clean copy and the rippled one.
.include clk_inv.spice
.include sci_nor2.spice
.include sci_dly.spice
.subckt sci_clk_rf CLK P1E P1 P1B P2 VDD VSS
XI0 CLK CLKB VDD VSS clk_inv
XN1 CLKB P2 N1 VDD VSS sci_nor2
XD1 N1 A1 VDD VSS sci_dly
XI1 A1 P1E VDDF VSS clk_inv
XD2 P1E P1B VDD VSS sci_dly
XI2 P1B P1 VDDF VSS clk_inv
XN2 CLK P1 N2 VDD VSS sci_nor2
XD3 N2 A3 VDD VSS sci_dly
XI3 A3 P2 VDDF VSS clk_inv
* the filter: VDD to VDDF through the poly resistor, VDDF to VSS on ten MiM units
XRF VDD VDDF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=128
XCF1 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF2 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF3 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF4 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF5 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF6 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF7 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF8 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF9 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF10 VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends sci_clk_rf
