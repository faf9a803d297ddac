* sci_tran: a coherent sine through the SC integrator, 1 Vpp at the held output (tone_vpp / ratio at VIN) near fs/10.
* CLK is high (phi1: C1 samples VIN) in the first half of each period and low (phi2: the charge onto C2) in the
* second; the held output is VOUT at the end of phi2 (CLK rising), paired with VIN at the end of phi1 (CLK falling).
* Rows: gain_err (the least-squares slope of the held outputs over the sampled inputs against C1/C2), int_offset
* (the fit's intercept at VCM), int_sfdr (coherent FFT of the held outputs), int_idd (the current VDD delivers over
* whole periods, IBIAS's source included) and int_stress (each device's largest terminal voltage over the record).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
VCLK clk 0 @CLK@
VIN vin 0 sin(@VCM@ @AMP@ @FIN@)
XDUT vdd vss clk vin vout vcm ibias @SUBCKT@
CL vout vss @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
meas tran idd avg i(VDD) from=@T0@ to=@T1@
@SAMPLES@
@INSAMPLES@
@STRESS@
write out.raw v(clk) v(vin) v(vout) v(vcm) v(ibias) i(VDD) @SAVE@
.endc
.end
