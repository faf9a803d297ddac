* step: the second route to track bandwidth. The block clocked as in use; a small step on VIN across
* Vcm a quarter period into a track phase, after the settling periods; numpy fits the time constant
* of VOUT from the raw waveform and compares it with `ac`.
* The settling periods run at the common max step; the record from the step on at step_maxstep at most:
* VBRK, on a node of its own, repeats a flat PWL segment of that length from the step to the end, and
* ngspice puts a time point on each of its breakpoints (and a few between, after each), so no step of
* the record is longer.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 pulse(@VLOW@ @VHIGH@ @TDELAY@ 1p 1p 1 2)
VBRK brk 0 pwl(0 0 @RECSTEP@ 0) r=0 td=@TDELAY@
RBRK brk 0 1e3
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
write out.raw v(clk) v(vin) v(vout)
.endc
.end
