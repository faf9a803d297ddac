* rfit: the model bench of R(vin) = R0 + r1 v + r2 v^2 (v = vin - Vcm) of VLSI Data Conversion Circuits,
* Lecture 6, Distortion in a Sampling Switch (slide 42:36). Not a row of rows.tsv:
* kit/model.tcl runs it (spec/models.tsv). The switch is biased as in tracking: CLK held high at DC (th_plain's
* inverters then put VDD on its gate); a bootstrapped gate, which floats at DC, is held at VIN plus the
* tracking gate-source voltage that a short clocked transient reads first (as for `ac`). VDS holds VOUT a
* small step from VIN, and the switch's current through VDS gives its resistance.
* Route 1, two .dc sweeps of VIN across the input range with VDS at +DV and then -DV: R = 2 DV / (I(-DV) -
* I(+DV)), the slope of the switch's I(Vds) at Vds = 0, both terminals at VIN. Route 2, .ac at points across the
* fit range with VDS at 0 and a unit AC: R = -1 / Re(I(VDS)) (the capacitor's current is imaginary).
* The two-dimensional route, R as a function of the input and of the current the switch carries: at each of
* the .ac points' VIN, a .dc sweep of VDS across +-DMAX (the drop across the switch, VIN - VOUT = -VDS, and
* I(VDS) the current it carries from VIN to VOUT), one plot a VIN in ids.raw and ids.txt.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
.param hold_r=1e15 hold_v=0 clk_lo=0
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 pulse({clk_lo} @VDD@ 0 @EDGE@ @EDGE@ @THIGH@ @PERIOD@)
VIN vin 0 dc @VCM@
VDS vout vin dc 0 ac 1
XDUT vdd vss clk vin vout @SUBCKT@
@HOLD@
.control
@TRACK@
set wr_singlescale
set wr_vecnames
set appendwrite
alter VDS dc = @DV@
dc VIN @VLO@ @VHI@ @VSTEP@
wrdata dcpos.txt i(VDS)
write dc.raw v(vin) i(VDS)
alter VDS dc = -@DV@
dc VIN @VLO@ @VHI@ @VSTEP@
wrdata dcneg.txt i(VDS)
write dc.raw v(vin) i(VDS)
alter VDS dc = 0
@ACPOINTS@
@IDSPOINTS@
.endc
.end
