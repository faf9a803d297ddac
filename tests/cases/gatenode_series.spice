* gatenode_series: a garbled input of the switch's gate lookup (tests/gatenode.test), not a block: the switch
* split into two nfets in series through a middle node N, so no MOS device has one source/drain on VIN and the
* other on VOUT. The lookup must refuse it, naming VIN and VOUT.
.subckt gn_series VDD VSS CLK VIN VOUT
XA N CLK VIN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XB VOUT CLK N VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XC VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends gn_series
