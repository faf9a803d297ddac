* dc: the amplifier as a unity-gain follower (OUT on INN), load cload, INP at Vcm: its operating point (rows offset,
* |OUT - INP|, and isupply, the current VDD delivers, IBIAS's source included) and its DC supply rejection (row
* psrr: a unit AC source on VDD, -20 log10 |v(out)| at 1 Hz; the ideal has no path from VDD to OUT and reads the
* floor of 1e-15 V, 300 dB). numpy reads psrr again from a .dc sweep of VDD by psrr_dv each side (dc.raw).
@LIBLINE@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 dc @VDD@ ac 1
VSS vss 0 0
IBIAS vdd ibias dc @IBIAS@
VINP inp 0 dc @VCM@
XDUT vdd vss inp out out ibias @SUBCKT@
CL out vss @CLOAD@
.control
op
let vos_signed = v(out) - v(inp)
let vos = abs(vos_signed)
let idd = -i(vdd)
print vos vos_signed idd
ac lin 1 1 1
let psrr = -db(abs(v(out)) + 1e-15)
print psrr
dc vdd @DCFROM@ @DCTO@ @DCSTEP@
write dc.raw v(out)
.endc
.end
