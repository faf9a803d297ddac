* clk_inv: clock inverter, one stage of the switch-gate driver.
* The PMOS is twice the NMOS so the two edges are about equally fast.
.subckt clk_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends clk_inv
