* tran: a coherent sine through the track-and-hold. The held samples give SFDR; the supply current
* is averaged over whole clock periods; the gate-source voltage over the settled part of each track
* phase gives its variation across the input range; each device's largest terminal voltages give
* the stress. CLK is high (track) for the first half of each period and low (hold) for the second;
* each held sample is read at mid-hold.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 sin(@VCM@ @AMP@ @FIN@)
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
meas tran idd avg i(VDD) from=@T0@ to=@T1@
@SAMPLES@
@VGS@
@STRESS@
write out.raw v(clk) v(vin) v(vout) i(VDD) @SAVE@
.endc
.end
