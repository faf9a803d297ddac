* sci_cl: the closed loop of an SC integrator in phi2 (CLK held low), the second route of phi2_pm and phi2_gain: the
* copy of sci_loop (its OTA on OA, RDC its DC path), OA tied to VOUT by a 0 V source, a unit AC source on VCM (the
* OTA's INP and C1's far plate together). With the summing node's capacitance Cs to AC ground,
* H = v(vout) / v(vcm) = ((C2 + Cs) / C2) T / (1 + T): numpy takes H0 = H at the first point and T = H / (H0 - H),
* its crossing and phase (the phase margin), and |T| at the first point against the loop bench's gain times the
* feedback factor. out.raw holds v(vout) and v(vcm).
@LIBLINE@
.include "@NETLIST@"
@PHI2@
.temp @TEMP@
.options reltol=@RELTOL@
VDD vdd 0 @VDD@
VSS vss 0 0
VCM vcm 0 dc @VCM@ ac 1
IBIAS vdd ibias dc @IBIAS@
VCLK clk 0 0
VIN vin 0 @VCM@
XDUT vdd vss clk vin vout vcm ibias oa @SUBCKT@_phi2
CL vout vss @CLOAD@
VOA oa vout 0
.control
ac dec @PPD@ @FSTART@ @FSTOP@
let hdb = db(v(vout) / v(vcm))
meas ac cl_h0 find hdb at=@FSTART@
write out.raw v(vout) v(vcm)
.endc
.end
