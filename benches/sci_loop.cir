* sci_loop: the loop of an SC integrator in phi2 (CLK held low: C1 from VCM to the summing node, C2 from the summing
* node to VOUT, the OTA, the load on VOUT), broken at the OTA's output by Middlebrook's double injection (R. D.
* Middlebrook, Measurement of loop gain in feedback systems, 1975), which keeps the loading on both sides. The
* bench writes a copy of the block's subcircuit (@SUBCKT@_phi2, below) whose OTA drives a pin of its own, OA; the
* copy adds the loop's DC path, bench-side and named: RDC, 1 GOhm (noiseless) from VOUT to the summing node (C2's
* pole with it at 173 Hz: the phase margin, read in MHz, does not see it; the OTA's own gain, |v(oa) / v(summing node)|,
* does not depend on the feedback around it). One copy of the block, two .ac runs:
*   voltage injection: VZ in series from OA to na, its AC 1: Tv = -v(oa) / v(na);
*   current injection: IZ into na, VZ's AC 0: iy = -i(vz), ix = i(vx) (VX: 0 V from na to VOUT): Ti = -iy / ix.
* T = (-Tv iy - ix) / ((Tv + 2) ix - iy). Rows phi2_pm (180 deg plus T's phase where |T| = 1) and phi2_gain (the OTA's
* own gain, |v(oa) / v(summing node)| of the voltage injection at the first point, INP being on VCM, AC ground).
* out.raw holds tv_oa, tv_na, tv_s (the first run's v(oa), v(na), v(summing node)) and the second run's i(vz), i(vx).
@LIBLINE@
.include "@NETLIST@"
@PHI2@
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
VCLK clk 0 0
VIN vin 0 @VCM@
XDUT vdd vss clk vin vout vcm ibias oa @SUBCKT@_phi2
CL vout vss @CLOAD@
VZ na oa dc 0 ac 1
VX na vout dc 0
IZ 0 na dc 0 ac 0
.control
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec @PPD@ @FSTART@ @FSTOP@
set vinj = $curplot
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec @PPD@ @FSTART@ @FSTOP@
let tv_oa = {$vinj}.v(oa)
let tv_na = {$vinj}.v(na)
let tv_s = {$vinj}.v(@SUM@)
let tv = -tv_oa / tv_na
let iy = -i(vz)
let ix = i(vx)
let t = (-tv * iy - ix) / ((tv + 2) * ix - iy)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(tv_oa / tv_s)
meas ac phi2_gain find adb at=@FSTART@
meas ac ugf when tdb=0 fall=1
meas ac tph_ugf find tph when tdb=0 fall=1
let pm = 180 + tph_ugf
print pm
write out.raw tv_oa tv_na tv_s i(vz) i(vx)
.endc
.end
