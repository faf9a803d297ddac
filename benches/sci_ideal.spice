* sci_ideal: the ideal reference of an SC integrator, same pins as the blocks (VDD VSS CLK VIN VOUT VCM IBIAS)
* and the same three parts as a block: ideal switches driven by ideal phases (sci_sw_ideal), ideal capacitors C1
* and C2 of the drawn values (sci_caps_ideal) and an ideal amplifier (amp_ideal, the amplifiers' own ideal reference,
* which the kit puts in place of its .include line: gain IDEAL_GAIN, one pole at IDEAL_UGF / IDEAL_GAIN, noiseless,
* its IBIAS taken to VSS by a noiseless 1 kOhm). The kit fills the IDEAL_ fields from spec/sci/blocks.tsv. A block's
* element variants (spec/sci/elements.tsv) put one real part back in place of its ideal one, alone.
* Phases: phi1 while CLK is above 0.7 VDD, phi2 while it is under 0.3 VDD (on a 0.2 ns clock edge they never
* overlap); phi1e is phi1 itself (an ideal switch injects no charge, so the bottom plate needs no early phase).
* Each switch is a resistor IDEAL_RON (its thermal noise in .noise) behind a behavioural conductance of
* 1000 / IDEAL_RON while its phase is high, 1e-15 S while it is low. No supply current but IBIAS's.
.subckt sci_sw_ideal VDD VSS CLK VIN VCM A B S VOUT
BP1 P1 VSS V = 0.5 * (1 + tanh((V(CLK,VSS) - 0.7 * V(VDD,VSS)) / 0.005))
BP2 P2 VSS V = 0.5 * (1 + tanh((0.3 * V(VDD,VSS) - V(CLK,VSS)) / 0.005))
R1 VIN N1 @IDEAL_RON@
B1 N1 A I = V(N1,A) * (1e-15 + (1e3/@IDEAL_RON@) * V(P1,VSS))
R2 VCM N2 @IDEAL_RON@
B2 N2 A I = V(N2,A) * (1e-15 + (1e3/@IDEAL_RON@) * V(P2,VSS))
R3 VCM N3 @IDEAL_RON@
B3 N3 B I = V(N3,B) * (1e-15 + (1e3/@IDEAL_RON@) * V(P1,VSS))
R4 B N4 @IDEAL_RON@
B4 N4 S I = V(N4,S) * (1e-15 + (1e3/@IDEAL_RON@) * V(P2,VSS))
R5 S N5 @IDEAL_RON@
B5 N5 VOUT I = V(N5,VOUT) * (1e-15 + (1e3/@IDEAL_RON@) * V(P1,VSS))
.ends sci_sw_ideal
.subckt sci_caps_ideal A B S VOUT
C1 B A @IDEAL_C1@
C2 S VOUT @IDEAL_C2@
.ends sci_caps_ideal
.include amp_ideal.spice
.subckt sci_ideal VDD VSS CLK VIN VOUT VCM IBIAS
XSW VDD VSS CLK VIN VCM A B S VOUT sci_sw_ideal
XC A B S VOUT sci_caps_ideal
XA VDD VSS VCM S VOUT IBIAS amp_ideal
.ends sci_ideal
