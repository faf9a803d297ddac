* ripple2: the second route to ripple rejection. tran2's deck line for line (the same block, tone, record,
* sample instants and step) but for VDD, which carries a square of ripple_vpp about VDD at ripple_frac x fs,
* delayed by half its period against the ripple bench's (another phase of the square against the clock
* and the tone, over another record). One copy of the block: its clean twin is tran2's own transient, run
* on the same time grid settings, so numpy differences the held samples of this run's out.raw against
* tran2's (measured floor of that difference on th_boot sch tt: 1.1 uV p-p, 93 dB, against about 90 uV
* of ripple). Rejection = 20 log10(ripple_vpp / the p-p of the difference). The kit reports no figure.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 pulse(@VRLO@ @VRHI@ @RDELAY@ @REDGE@ @REDGE@ @RHIGH@ @RPERIOD@)
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 sin(@VCM@ @AMP@ @FIN@)
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @STEP2@
meas tran idd avg i(VDD) from=@T0@ to=@T1@
@SAMPLES@
write out.raw v(clk) v(vin) v(vout) v(vdd) i(VDD) @SAVE@
.endc
.end
