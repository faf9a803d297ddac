* sci_caps: the integrator's two capacitors, tiled from one MiM unit of 15 x 15 um (459 fF by the model's
* 2 fF/um^2 on (W + 0.15)(L + 0.15)): C1 four units (1.836 pF), C2 two (918 fF), C1/C2 = 2.
* Top plates (the first terminal) on the summing side (B, S), bottom plates on the driven nodes (A, VOUT).
.subckt sci_caps A B S VOUT
XC1A B A sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1B B A sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1C B A sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1D B A sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2A S VOUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2B S VOUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends sci_caps
