* openloop, its Monte Carlo form (kit/mc.tcl): the second .ac route of gain, ugf and pm alone, a draw a die: XO with
* its output at Vcm and the replica XR on OUT, as benches/openloop.cir has them; not the level copies of the swing
* rows, which are no Monte Carlo rows (each copy costs a draw about 0.3 s: the model library sets up every device
* of it again from the draw's seed). It prints ol_only, and the bench's parse gives the second route's figures alone.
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
.control
op
let ol_only = 1
print ol_only
ac dec @PPD@ @FSTART@ @FSTOP@
let a = -v(outo) / v(inno)
let adb = db(a)
let aph = 180 / pi * cph(a)
meas ac gain_ol find adb at=@FSTART@
meas ac ugf_ol when adb=0 fall=1
meas ac aph_ugf find aph when adb=0 fall=1
let pm_ol = 180 + aph_ugf
print pm_ol
write out.raw v(outo) v(inno)
.endc
.end
