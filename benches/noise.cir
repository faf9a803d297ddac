* noise: the amplifier as a unity-gain follower (OUT on INN), load cload, INP at Vcm. Row noise: the input-referred
* density at noise_f (.noise of v(out) from VINP). The closed loop's .ac beside it (numpy: the output noise above
* noise_f over the loop's noise bandwidth there, the second route): noise.raw and ac.raw.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
IBIAS vdd ibias dc @IBIAS@
VINP inp 0 dc @VCM@ ac 1
XDUT vdd vss inp out out ibias @SUBCKT@
CL out vss @CLOAD@
.control
noise v(out) vinp dec @NPPD@ 1e3 @FSTOP@
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
noise v(out) vinp lin 1 @NF@ @NF@
setplot noise3
let noise = inoise_spectrum
let onoise_nf = onoise_spectrum
print noise onoise_nf
ac dec @NPPD@ 1e3 @FSTOP@
write ac.raw v(out)
.endc
.end
