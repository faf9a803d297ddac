* gatenode_tgate: a garbled input of the switch's gate lookup (tests/gatenode.test), not a block: two MOS devices
* between VIN and VOUT on different gates, an nfet on G and a pfet on GB (a transmission gate, one device in a
* subcircuit of its own). A gate-source probe on one of them says nothing of the other: the lookup must refuse
* it, naming both devices and both gates.
.subckt gn_pside A B GB VDD
XP A GB B VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
.ends gn_pside
.subckt gn_tgate VDD VSS CLK VIN VOUT
XI GB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XJ GB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XK G GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XL G GB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN VOUT G VIN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XPS VIN VOUT GB VDD gn_pside
XC VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends gn_tgate
