* sci_dc: a staircase of DC inputs through the SC integrator, the second route of gain_err and int_offset: VIN holds
* each of sci_dc_levels levels evenly over the tone's input range for sci_dc_periods periods (it moves at the start of
* a period, with phi1); the held output is read at the end of the last phi2 of each level. The kit fits the line as
* sci_tran does; numpy reads out.raw.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
VCLK clk 0 @CLK@
VIN vin 0 pwl(@PWL@)
XDUT vdd vss clk vin vout vcm ibias @SUBCKT@
CL vout vss @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@SAMPLES@
@INSAMPLES@
write out.raw v(clk) v(vin) v(vout)
.endc
.end
