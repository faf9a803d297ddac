* ac: track bandwidth. CLK held high, so the switch is on; VIN at Vcm with a unit AC source.
* The -3 dB point of VOUT against its low-frequency value is the row `bw`.
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 @VDD@
VIN vin 0 dc @VCM@ ac 1
XDUT vdd vss clk vin vout @SUBCKT@
.control
ac dec @PPD@ @FSTART@ @FSTOP@
let gain = vdb(vout) - vdb(vout)[0]
meas ac bw when gain=-3 fall=1
.endc
.end
