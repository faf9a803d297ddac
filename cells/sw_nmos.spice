* sw_nmos: the sampling switch, two 2.5 um fingers (5 um in all) with VOUT on the
* shared middle drain, and one dummy gate at each end of the diffusion.
* The dummies keep the outer fingers' poly surroundings equal to the inner ones;
* they are held off (gate on the body B) and both their terminals sit on VIN.
* B is the isolated p-well inside the deep n-well.
.subckt sw_nmos VIN VOUT G B
XS1 VOUT G VIN B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XS2 VOUT G VIN B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XDL VIN B VIN B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XDR VIN B VIN B sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
.ends sw_nmos
