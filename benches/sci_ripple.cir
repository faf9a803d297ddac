* sci_ripple: rejection of a square on VDD at the held output of an SC integrator (th_boot's ripple bench): two copies
* share CLK, VIN and VCM: XDUT on a clean VDD, XRIP on VDD plus a square of ripple_vpp (each its own IBIAS source,
* from its own supply); the held outputs of the two are read at the same instants (the end of each phi2), so their
* difference is the ripple's alone. Rejection = 20 log10(ripple_vpp / the peak-to-peak of the difference).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VDDR vddr 0 pulse(@VRLO@ @VRHI@ 0 @REDGE@ @REDGE@ @RHIGH@ @RPERIOD@)
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
IBIASR vddr ibiasr dc @IBIAS@
VCLK clk 0 @CLK@
VIN vin 0 sin(@VCM@ @AMP@ @FIN@)
XDUT vdd vss clk vin vout vcm ibias @SUBCKT@
XRIP vddr vss clk vin voutr vcm ibiasr @SUBCKT@
CL vout vss @CLOAD@
CLR voutr vss @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@SAMPLES@
@RSAMPLES@
write out.raw v(clk) v(vin) v(vout) v(voutr) v(vddr)
.endc
.end
