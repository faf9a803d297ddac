* snr: SNR with a kT/C-sized trnoise source. In track at Vcm (the gate held as for `ac`), .noise
* integrates the output noise at VOUT (vn, V rms); a noise source in series with VIN is then sized
* to vn and the clocked sine is run again. The source is trnoise's own shape, white Gaussian draws
* joined linearly, one every half period on the clock's edges, so each held sample carries one fresh
* draw of rms vn; the kit draws them with a fixed seed (VUNIT, unit rms) and ENOISE scales them by
* {na}, because ngspice 45's trnoise fills its pool from the process id at start-up and no seed
* command repeats its draws (measured: one deck, one setseed, different draws each run). SNR comes from the FFT of the held
* samples, harmonics and DC left out. XQ, a twin of the block on the noiseless VSIG in the same
* transient, gives the noise alone (held samples of XDUT minus XQ's): it must match .noise's vn.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
.param hold_r=1e15 hold_v=0 clk_lo=0 na=0 amp=0
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse({clk_lo} @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VSIG vsig 0 dc @VCM@ ac 1 sin(@VCM@ {amp} @FIN@)
VUNIT nunit 0 pwl(@DRAWS@)
ENOISE vin vsig nunit 0 {na}
XDUT vdd vss clk vin vout @SUBCKT@
XQ vdd vss clk vsig voutq @SUBCKT@
@HOLD@
.control
@TRACK@
noise v(vout) vsig dec @NPPD@ @FSTART@ @NSTOP@
let vn = onoise_total
print vn
let na_v = vn * @NSCALE@
alterparam hold_r = 1e15
alterparam clk_lo = 0
alterparam amp = @AMP@
alterparam na = $&na_v
reset
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@SAMPLES@
@QSAMPLES@
write out.raw v(clk) v(vsig) v(vin) v(vout) v(voutq)
.endc
.end
