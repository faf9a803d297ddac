* sci_step: the settling of an SC integrator for a full-range output step. VIN sits at VCM for the settling periods,
* then at VCM + step_out / ratio for sci_step_periods periods: every phi2 steps the output from its damped level
* (VCM) to VCM + step_out. CLK is a PWL: the last period's phi2 is held settle_hold longer. Read: the output at the
* end of that phi2 as the clock would have ended it (ya), at the end of the held phi2 (yb, the settled value), and
* the damped level before the step (y0, mid phi1). Row settle = |ya - ys| / |ys - y0|, ys the settled value (below). The supply current over the
* whole periods before the held phi2 (iavg) is the second route of int_idd. out.raw holds v(vout), v(clk), i(VDD).
* The settled value is read as the output's straight line over the last two thirds of the held phi2 (yb1 at a third,
* yb at its end), taken back to the instant ya: the switches' leakage off the summing node moves the held output
* slowly (about 25 uV/us on sc_int's schematic at tt, the reset switch's subthreshold current across C2), a drift
* that a plain reading at the end would count as settling.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
VCLK clk 0 pwl(@CLKPWL@)
VIN vin 0 pwl(0 @VCM@ @TIN@ @VCM@ @TIN2@ @VSTEP@)
XDUT vdd vss clk vin vout vcm ibias @SUBCKT@
CL vout vss @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
meas tran iavg avg i(VDD) from=@TI0@ to=@TI1@
meas tran y0 find v(vout) at=@TY0@
meas tran ya find v(vout) at=@TYA@
meas tran yb1 find v(vout) at=@TYB1@
meas tran yb find v(vout) at=@TYB@
write out.raw v(vout) v(clk) v(vin) i(VDD)
.endc
.end
