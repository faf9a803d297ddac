* ripple: rejection of a square on VDD at the held output. Two copies of the block share CLK and VIN:
* XDUT on a clean VDD, XRIP on VDD plus a square of ripple_vpp; the held samples of the two are read at
* the same instants, so their difference is the ripple's alone. Rejection = 20 log10(ripple_vpp / the
* peak-to-peak of the difference).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VDDR vddr 0 pulse(@VRLO@ @VRHI@ @RDELAY@ @REDGE@ @REDGE@ @RHIGH@ @RPERIOD@)
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 sin(@VCM@ @AMP@ @FIN@)
XDUT vdd vss clk vin vout @SUBCKT@
XRIP vddr vss clk vin voutr @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@SAMPLES@
@RSAMPLES@
write out.raw v(clk) v(vin) v(vout) v(voutr) v(vddr)
.endc
.end
