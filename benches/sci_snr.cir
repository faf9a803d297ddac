* sci_snr: SNR of the held output of an SC integrator at 1 Vpp. The sampling path's noise: a source in series with
* VIN sized to kT/C1 (C1 as drawn, the block's ideal_c1, at this deck's temperature: `alterparam na`, V rms),
* one fresh draw each period, joined linearly between the input's sampling instants (the end of each phi1), drawn
* by the kit with a fixed seed (VUNIT, unit rms) as th_boot's snr bench does. XQ, a noiseless twin on VSIG, gives
* the noise alone (XDUT's held samples minus XQ's) and a second record of the held output (numpy's second route of
* int_sfdr: another length and tone bin than sci_tran's). The OTA's and the phi2 switches' noise: .noise at VOUT of
* XN, the block in phi2 (CLK low; the copy of sci_loop, its OA tied to VOUT, RDC noiseless), integrated from the
* record's bin spacing (fs / N: slower noise is the held output's offset) to noise_fstop: vn.
* Row int_snr = tone power over (the FFT's noise of XDUT's held samples + vn^2). noise.raw holds .noise's spectrum.
@LIBLINE@
.include "@NETLIST@"
@PHI2@
.temp @TEMP@
.options reltol=@RELTOL@
.param na=0
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 @VCM@
IBIAS vdd ibias dc @IBIAS@
IBIASQ vdd ibiasq dc @IBIAS@
VCLK clk 0 @CLK@
VSIG vsig 0 dc @VCM@ sin(@VCM@ @AMP@ @FIN@)
VUNIT nunit 0 pwl(@DRAWS@)
ENOISE vin vsig nunit 0 {na}
XDUT vdd vss clk vin vout vcm ibias @SUBCKT@
XQ vdd vss clk vsig voutq vcm ibiasq @SUBCKT@
CL vout vss @CLOAD@
CLQ voutq vss @CLOAD@
* the block in phi2 for .noise
VCMN vcmn 0 dc @VCM@ ac 1
IBIASN vdd ibiasn dc @IBIAS@
XN vdd vss 0 vcmn voutn vcmn ibiasn oan @SUBCKT@_phi2
VOAN oan voutn 0
CLN voutn vss @CLOAD@
.control
noise v(voutn) vcmn dec @NPPD@ @NSTART@ @NSTOP@
let vn = onoise_total
print vn
setplot noise1
write noise.raw onoise_spectrum
* kT/C1 of @C1@ F at @TEMPK@ K, times @NSCALE@
alterparam na = @NA@
reset
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
@SAMPLES@
@QSAMPLES@
write out.raw v(clk) v(vsig) v(vin) v(vout) v(voutq)
.endc
.end
