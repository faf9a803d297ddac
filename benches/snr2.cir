* snr2: the second route to SNR, and numpy's check of the .noise integral. The block in track at Vcm (CLK
* held high; a bootstrapped gate held at its tracking gate-source voltage by a bench-side source, as for
* `ac`), .noise of VOUT against VIN over the noise sweep; the output noise spectrum (V/sqrt(Hz)) is written
* to out.raw. numpy integrates that spectrum itself and takes the SNR as the tone's power (half tone_vpp,
* rms) over the integral: the noise a sampler of this track network holds, by .noise, where the snr bench
* holds a source sized to kT/C. ngspice's own integral is printed (vn2) for the kit's log only.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
.param hold_r=1e15 hold_v=0 clk_lo=0
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse({clk_lo} @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 dc @VCM@ ac 1
XDUT vdd vss clk vin vout @SUBCKT@
@HOLD@
.control
@TRACK@
noise v(vout) vin dec @NPPD@ @FSTART@ @NSTOP@
let vn2 = onoise_total
print vn2
setplot noise1
write out.raw onoise_spectrum
.endc
.end
