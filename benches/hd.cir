* hd: the model bench of HD2 = C A w r1 / 2 and HD3 = C A^2 w r2 / 4 (VLSI Data Conversion Circuits, Lecture 7,
* Gate Boosted Switches - 1, slide 13:07) against the coherent FFT. Not a row of rows.tsv: kit/model.tcl runs it
* (spec/models.tsv), at each amplitude of spec/model_blocks.tsv and for the trade-off (A and C, then A/2 and 4C).
* One transient: S settling periods and N clocked periods, whose held samples (mid-hold) and track values at the
* falling clock edge are read, then CLK held high: after one more period N samples of the tracking output at fs,
* read as VOUT - VIN (the drop across the switch, whose harmonics are VOUT's: VIN is a pure sine). ngspice prints
* a measure to 7 digits (1 uV on a 1 V sample), so every record is read as a difference: the drop d at the falling
* edges and in the tracking record (the kit adds the source's own sine back), g = VOUT - Vcm at mid-hold (7 digits
* of at most A: 0.1 uV), and XDUT's held sample minus its twin's.
* Before it, .noise in track at Vcm (CLK high, a bootstrapped gate held at its tracking Vgs as for `ac`)
* integrates the output noise at VOUT, for A^2/2 over it.
* For the trade-off's SNR a noise source in series with XDUT's input carries kT/C of the netlist's capacitance
* on VOUT (the kit's fixed-seed draws, one every half period on the clock's edges, as in `snr`), and XQ, a
* noiseless twin on VSIG, gives the distortion records; otherwise the source is 0 and XDUT gives them.
* The gate of that device against its input is read at the tracking record's ends (how far it droops).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
.param hold_r=1e15 hold_v=0 clk_lo=0 na=0
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pwl(@CLKPWL@)
VSIG vsig 0 dc @VCM@ ac 1 sin(@VCM@ @AMP@ @FIN@)
VUNIT nunit 0 pwl(@DRAWS@)
ENOISE vin vsig nunit 0 {na}
XDUT vdd vss clk vin vout @SUBCKT@
@TWIN@
@HOLD@
.control
@TRACK@
noise v(vout) vsig dec @NPPD@ @FSTART@ @NSTOP@
let vn = onoise_total
print vn
alterparam hold_r = 1e15
alterparam clk_lo = 0
* kT/C of @CVOUT@ F on VOUT at @TEMPK@ K (0: no noise source)
alterparam na = @NA@
reset
tran @TSTEP@ @TSTOP@ 0 @MAXSTEP@
let d = v(@COUT@) - v(vsig)
let g = v(@COUT@) - @VCM@
@SQ@
@VGR@
@SAMPLES@
write out.raw v(clk) v(vsig) v(vin) v(vout) @SAVE@
.endc
.end
