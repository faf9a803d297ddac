* openloop: the amplifier's open-loop gain, loop closed at DC only: INN is driven by an ideal source at the unit AC
* source plus OUT (less a DC shift) through a low-pass of 1 kOhm and 1 kF (OUT read by a source, not loaded) (pole at 0.16 uHz: the loop is open from
* 1 Hz up, closed at DC), INP at Vcm, load cload on OUT. A = -v(out)/v(inn). (A 1 GH inductor from OUT to INN and 1 F
* to the AC source, the textbook's form, puts entries 1e24 apart into one node's row at 10 MHz: measured, ngspice's
* gain then read 173 dB there on the ideal; the sources keep the low-pass off the block's nodes.)
*   XO, output at Vcm (no shift), OUT loaded by a replica of the input it drives in the loop (XR): the gain, ugf
*     and pm again by a second .ac (numpy; the loop gain's second route). Measured on ota sch tt: with the replica the
*     figures read within 0.05% (ugf) and 0.02 deg (pm) of loopgain's; without it ugf read 12% high (INN's input
*     capacitance, about 0.25 pF, left off OUT).
*   XL<k>, one copy a level: a shift VS<k> in the inductor's path puts OUT at Vcm + shift while both inputs stay at
*     Vcm; the gain at 10 Hz at each level (rows swing_lo, swing_hi: where it falls 6 dB under its value at Vcm).
*   XT<k>, each level's twin, its shift swing_twin_dv higher: the DC route of the swing (numpy: the slope of OUT
*     over INN between a level's copy and its twin at the operating point, op.raw). (A .dc sweep of one more copy
*     solved every other copy again at each point, each with gmin stepping: 3 minutes a run, measured.)
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@AMPRELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VINP inp 0 dc @VCM@
VAC acs 0 dc 0 ac 1
IBO vdd ibo dc @IBIAS@
XO vdd vss inp inno outo ibo @SUBCKT@
CLO outo vss @CLOAD@
BFO fio 0 V = V(outo)
RFO fio flo 1k
CFO flo 0 1k
BIO inno 0 V = V(acs) + V(flo)
* XO's load as the loop has it: OUT drives a replica's INN, the replica's INP held by its own DC servo (its output at
* Vcm through a low-pass) and fixed from 1 Hz up, so the replica's input pair sees OUT as XO's INN sees the loop.
IBR vdd ibr dc @IBIAS@
XR vdd vss inpr outo outr ibr @SUBCKT@
CLR outr vss @CLOAD@
BFR fir 0 V = V(outr) - @VCM@
RFR fir flr 1k
CFR flr 0 1k
BIR inpr 0 V = @VCM@ - V(flr)
@LEVELS@
.control
op
@LEVELPRINTS@
write op.raw @OPVECS@
ac dec @PPD@ @FSTART@ @FSTOP@
let a = -v(outo) / v(inno)
let adb = db(a)
let aph = 180 / pi * cph(a)
meas ac gain_ol find adb at=@FSTART@
meas ac ugf_ol when adb=0 fall=1
meas ac aph_ugf find aph when adb=0 fall=1
let pm_ol = 180 + aph_ugf
print pm_ol
@LEVELMEAS@
write out.raw v(outo) v(inno)
.endc
.end
