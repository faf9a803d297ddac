* follower: the second simulation of slew_rise, slew_fall, vterm and psrr (spec/amp/rows.tsv route2; the kit measures no
* row here, numpy reads the raw files). The amplifier as a unity-gain follower (OUT on INN), load cload, as the slew and
* dc benches hold it, in a deck of its own:
*   .op and .tf at Vcm (VINP's DC value): the DC transfer from VDD to OUT of the linearized follower, psrr's second
*     reading (the dc bench reads .ac at 1 Hz); op.raw holds v(inp) and v(out) of that operating point, tf.raw the
*     transfer.
*   a transient from the DC operating point at step_lo: step_lo for follower_first, then step_hi and step_lo again, each
*     held slew_hold, edges slew_edge, on a time axis follower_maxstep fine (the slew bench: Vcm first, 1 ns steps);
*     numpy reads each step's 20%..80% slew and every device's largest terminal voltage from out.raw (OUT, INP and
*     every node a device's terminal is on).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
IBIAS vdd ibias dc @IBIAS@
VINP inp 0 dc @VCM@ pwl(0 @LO@ @T1@ @LO@ @T1E@ @HI@ @T2@ @HI@ @T2E@ @LO@ @T3@ @LO@)
XDUT vdd vss inp out out ibias @SUBCKT@
CL out vss @CLOAD@
.control
op
write op.raw v(inp) v(out)
tf v(out) vdd
write tf.raw
tran @TSTEP@ @T3@ 0 @MAXSTEP@
meas tran vlo_end find v(out) at=@T3@
print vlo_end
write out.raw v(out) v(inp) @SAVE@
.endc
.end
