* olsweep: the second simulation of swing_lo, swing_hi and noise (spec/amp/rows.tsv route2; the kit measures no row
* here, numpy reads the raw files). One copy of the block in open loop, INP at Vcm, load cload on OUT; INN driven by an
* ideal source at VAC (0 V DC, unit AC) plus OUT less the shift VSH, through a low-pass of 1 kOhm and 1 kF (noiseless),
* so that the loop is closed at DC only (INN = OUT - VSH) and open from 1 Hz up:
*   .dc of VSH over 0.1 V - Vcm .. VDD - 0.1 V - Vcm in swing2_step steps: OUT walks the range with INN at the
*     amplifier's input for each level, the open loop's DC transfer in one sweep (numpy: the gain -dOUT/dINN between
*     neighbouring points, each edge where it falls 6 dB under its value at Vcm; the openloop bench reads the .ac gain
*     at 10 Hz of one copy a level). swing.raw holds v(out), v(inn) and the sweep.
*   .op at VSH = 0 (OUT = INN: the follower's operating point) and .noise of v(out) from VAC, a decade each side of
*     noise_f: the open loop's input-referred density (inoise = onoise / |A|; the noise bench reads the follower's,
*     onoise over its closed-loop gain from INP). noise.raw holds both spectra.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@AMPRELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
IBIAS vdd ibias dc @IBIAS@
VINP inp 0 dc @VCM@
VAC acs 0 dc 0 ac 1
VSH sh 0 dc 0
XDUT vdd vss inp inn out ibias @SUBCKT@
CL out vss @CLOAD@
BF fi 0 V = V(out) - V(sh)
RF fi fl 1k noisy=0
CF fl 0 1k
BI inn 0 V = V(acs) + V(fl)
.control
dc vsh @SHFROM@ @SHTO@ @SHSTEP@
write swing.raw v(out) v(inn)
op
noise v(out) vac dec @NPPD@ @NFROM@ @NTO@
setplot noise1
let noise_ol = inoise_spectrum[@NFIDX@]
print noise_ol
write noise.raw onoise_spectrum inoise_spectrum
.endc
.end
