* step: the second route to track bandwidth. The block clocked as in use; a small step on VIN across
* Vcm a quarter period into a track phase, after the settling periods; numpy fits the time constant
* of VOUT from the raw waveform and compares it with `ac`.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 pulse(@VLOW@ @VHIGH@ @TDELAY@ 1p 1p 1 2)
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
write out.raw v(clk) v(vin) v(vout)
.endc
.end
