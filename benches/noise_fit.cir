* noise_fit: the specification's model bench "size the trnoise source from .noise and check it against a static
* .noise case". Not a row of spec/rows.tsv: tests/noise_fit.test runs it.
* In track at Vcm (the gate held as for `ac`), .noise integrates the output noise at VOUT (vn, V rms);
* the noise source in series with VIN is then sized to vn and the clocked sine of the snr bench runs
* again, with the same draws (the kit's, seed noise_seed, one every half period on the clock's edges).
* XQ, a twin of the block on the noiseless VSIG, gives the noise alone, which must match vn.
* The static case of known answer, in the same deck and at the same temperature: RFIT and CFIT, a
* resistor and the block's own sampling capacitance read from its netlist, driven by VRC. .noise of
* v(nrc) integrates the resistor's 4kTR over the RC's band: exactly kT/C, whatever R.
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
* the static case: @RFIT@ ohm and @CFIT@ F (the capacitance on VOUT of the netlist above)
VRC nrcin 0 dc 0 ac 1
RFIT nrcin nrc @RFIT@
CFIT nrc 0 @CFIT@
.control
@TRACK@
noise v(nrc) vrc dec @NPPD@ @FSTART@ @NSTOP@
let vn_rc = onoise_total
print vn_rc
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
