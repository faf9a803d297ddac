* cs_array: the sampling capacitor, a 4x4 field of 15x15 um cap_mim_m3_1 units.
* The 2x2 centre units are the capacitor (top plate TOP, bottom plate BOT), so its
* centroid is the array's centre; the ring of 12 units around them are dummies
* with both plates on BOT, so every active unit sees the same neighbours.
* Nominal C = 4 x 2 fF/um^2 x (15.15 um)^2 = 1.836 pF.
.subckt cs_array TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XD12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends cs_array
