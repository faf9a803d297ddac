* sci_dly: the delay element of the non-overlap clock generator (cells/sci_clk.spice): a narrow inverter at the
* shortest length into a load of two MOS capacitors (an nfet's gate on the output over VSS, a pfet's over VDD, so the
* load holds on both halves of the swing). Short channels keep the input's coupling into the output to the overlap
* capacitance (a long-channel inverter's gate-drain channel charge pushed its output 0.8 V past the rails).
.subckt sci_dly A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XCP VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
.ends sci_dly
