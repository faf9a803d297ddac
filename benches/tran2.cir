* tran2: the second route to sfdr, idd and stress, one transient for the three. A coherent sine of
* another length and another bin than tran's (tran2_points held samples, the tone at the bin of that
* record nearest tone_frac), and a finer largest step (tran2_maxstep), so that each device's largest
* terminal voltage is resolved more finely at the clock edges. numpy reads its own held samples (the
* middle of each hold phase, found from v(clk)), its own integral of i(VDD) over the whole periods of
* the record, and each device's terminal voltages by its own flattening of the netlist, from out.raw.
* The `meas` lines below give numpy the record window and the sample count only; the kit reports no
* figure of this run.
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
tran @TSTEP@ @TSTOP@ 0 @STEP2@
meas tran idd avg i(VDD) from=@T0@ to=@T1@
@SAMPLES@
write out.raw v(clk) v(vin) v(vout) i(VDD) @SAVE@
.endc
.end
