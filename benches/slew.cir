* slew: the amplifier as a unity-gain follower (OUT on INN), load cload, driven on INP: Vcm for slew_hold (the
* settled offset and supply current), then step_lo, step_hi and step_lo again, each held slew_hold, edges slew_edge.
* Rows slew_rise and slew_fall (20%..80% of each output step), vterm (the devices' largest terminal voltage over the
* whole record); the offset and the supply current again, as the settled record reads them (numpy reads out.raw:
* beside OUT, INP and the supply's current it holds every node the vterm lines read, for numpy's own terminal voltages).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
IBIAS vdd ibias dc @IBIAS@
VINP inp 0 pwl(0 @VCM@ @T1@ @VCM@ @T1E@ @LO@ @T2@ @LO@ @T2E@ @HI@ @T3@ @HI@ @T3E@ @LO@ @T4@ @LO@)
XDUT vdd vss inp out out ibias @SUBCKT@
CL out vss @CLOAD@
.control
tran @TSTEP@ @T4@ 0 @MAXSTEP@
meas tran vos find v(out) at=@TOS@
meas tran vin_os find v(inp) at=@TOS@
meas tran iavg avg i(vdd) from=@TIA@ to=@TOS@
meas tran vlo1 find v(out) at=@TLO1@
meas tran vhi find v(out) at=@THI@
meas tran vlo2 find v(out) at=@TLO2@
let r20 = vlo1 + 0.2 * (vhi - vlo1)
let r80 = vlo1 + 0.8 * (vhi - vlo1)
let f80 = vlo2 + 0.8 * (vhi - vlo2)
let f20 = vlo2 + 0.2 * (vhi - vlo2)
meas tran tr20 when v(out)=$&r20 rise=1 from=@T2@
meas tran tr80 when v(out)=$&r80 rise=1 from=@T2@
meas tran tf80 when v(out)=$&f80 fall=1 from=@T3@
meas tran tf20 when v(out)=$&f20 fall=1 from=@T3@
@STRESS@
write out.raw v(out) v(inp) i(vdd) @SAVE@
.endc
.end
