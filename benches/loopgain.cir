* loopgain: the loop gain of the amplifier in unity-gain feedback (OUT to INN), load cload on OUT, INP at Vcm, by
* Middlebrook's double injection (R. D. Middlebrook, Measurement of loop gain in feedback systems, 1975) at the
* break between OUT (oa) and INN, which keeps the loading on both sides. One copy of the block (one die, also in a
* Monte Carlo draw) and two .ac runs of it:
*   voltage injection: VZ in series from OUT to the node na, its AC 1: Tv = -v(oa) / v(na);
*   current injection: IZ into na, its AC 1, VZ's 0: VZ carries the current from OUT's side, iy = -i(vz), and the
*   0 V ammeter VX the current from na into INN, ix = i(vx): Ti = -iy / ix.
* T = (Tv Ti - 1) / (Tv + Ti + 2), written (-Tv iy - ix) / ((Tv + 2) ix - iy) so that an input that draws no current
* (ix = 0: Ti infinite, as on the ideal) gives T = Tv. The DC path of the loop is bench-side and named: VZ's and
* VX's 0 V at DC, so the block sits at its unity-gain operating point (OUT at Vcm plus its offset). Rows gain (|T| at
* the first point), ugf (|T| = 1), pm (180 deg plus T's phase there). out.raw holds tv_oa, tv_na (the first run's
* v(oa), v(na)) and the second run's i(vz), i(vx): numpy's T.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VINP inp 0 dc @VCM@
IBIAS vdd ibias dc @IBIAS@
XDUT vdd vss inp nx oa ibias @SUBCKT@
CL oa vss @CLOAD@
VZ na oa dc 0 ac 1
VX na nx dc 0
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
let tv = -tv_oa / tv_na
let iy = -i(vz)
let ix = i(vx)
let t = (-tv * iy - ix) / ((tv + 2) * ix - iy)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac gain find tdb at=@FSTART@
meas ac ugf when tdb=0 fall=1
meas ac tph_ugf find tph when tdb=0 fall=1
let pm = 180 + tph_ugf
print pm
write out.raw tv_oa tv_na i(vz) i(vx)
.endc
.end
