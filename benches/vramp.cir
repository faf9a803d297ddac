* vramp: the second route to the gate-source variation. The block clocked as in use while VIN ramps
* slowly across the tone's range (Vcm - A to Vcm + A over the record); numpy reads the gate minus VIN
* over the settled part of each track phase from the raw waveform and compares its peak-to-peak with
* the one `tran` reports from the sine.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse(0 @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 pwl(0 @VLOW@ @T0@ @VLOW@ @T1@ @VHIGH@)
XDUT vdd vss clk vin vout @SUBCKT@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@VGS@
write out.raw v(clk) v(vin) v(vout) @SAVE@
.endc
.end
