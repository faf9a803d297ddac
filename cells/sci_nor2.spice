* sci_nor2: two-input NOR of the integrator's non-overlap clock generator (cells/sci_clk.spice).
* Series pfets twice as wide as the clock inverter's, so the rising edge keeps pace with the falling one.
.subckt sci_nor2 A B Y VDD VSS
XPA NP A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XPB Y B NP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sci_nor2
