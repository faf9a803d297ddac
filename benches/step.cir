* step: the second route to track bandwidth. CLK held high, a small step on VIN across Vcm;
* the checker fits the time constant of VOUT from the raw waveform and compares it with `ac`.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 @VDD@
VIN vin 0 pulse(@VLOW@ @VHIGH@ @TDELAY@ 1p 1p 1 2)
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
write out.raw v(vin) v(vout)
.endc
.end
