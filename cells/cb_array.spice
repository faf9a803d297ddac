* cb_array: th_boot's bootstrap capacitor, four 10 x 10 um cap_mim_m3_1 units in parallel
* (top plate TOP, bottom plate BOT): 4 x 2 fF/um^2 x (10.15 um)^2 = 824.2 fF. Sized on the extracted
* load of the boosted node, about 35 fF (spec/milestone.md): the gate-source voltage of the switch moves
* with the input by that load over Cb plus the load.
.subckt cb_array TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cb_array
