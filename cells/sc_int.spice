* sc_int: the SC damped integrator around the OTA (Introduction to Time-Varying Electrical Networks,
* Lecture 68, LPTV networks with sampled outputs: Switched capacitor circuits, slide 07:19), single-ended
* about VCM. CLK high is phi1, CLK low phi2; the phases are made inside by sci_clk (cells/sci_clk.spice).
*   phi1: C1 (XC1A..XC1D, four MiM units) samples VIN - VCM: its bottom plate A on VIN through the
*         transmission gate XS1N/XS1P, its top plate B on VCM through XS3; C2 (XC2A, XC2B, two units of the
*         same size) is damped: XS5 shorts the summing node S to VOUT, the OTA a follower at VCM.
*   phi2: A goes to VCM (XS2) and B to S (XS4): C1's charge moves onto C2 around the OTA, and at the end of
*         phi2 VOUT - VCM = (C1/C2)(VIN - VCM), plus (1 + C1/C2) times the OTA's offset.
* XS3 and XS5 open on phi1e, one delay before XS1 (bottom-plate sampling): the charge they inject lands
* at fixed voltages (VCM, the summing node), and XS1's lands on a capacitor already floating.
* Sampled at the end of phi2, in period n: Vout(n) - VCM = (C1/C2) (Vin(n - 1/2) - VCM), the input taken
* at the end of phi1 half a period before; C2 starts from zero charge every period, so the transfer has
* no memory: H(z) = (C1/C2) z^(-1/2), DC gain C1/C2 = 2. With an amplifier of finite gain A and a
* capacitance Cp on the summing node: H = (C1/C2) / (1 + (1 + C1/C2 + Cp/C2) / A).
* The OTA is cells/ota.spice as its own rows sign it off; IBIAS is its bias pin (1 uA from the bench).
* Every MiM unit is 15 x 15 um (459 fF by the model's 2 fF/um^2 on (W + 0.15)(L + 0.15)): C1 1.836 pF,
* C2 918 fF. The bottom plates sit on the driven nodes (A, VOUT), the top plates on B and S.
.include ota.spice
.include sci_sw.spice
.include sci_caps.spice
.subckt sc_int VDD VSS CLK VIN VOUT VCM IBIAS
* the switches and the clock generator that drives them
XSW VDD VSS CLK VIN VCM A B S VOUT sci_sw
* C1 from A (bottom plate) to B (top plate); C2 from VOUT (bottom plate) to S (top plate)
XC A B S VOUT sci_caps
* the amplifier: INP on VCM, INN on the summing node S
XA VDD VSS VCM S VOUT IBIAS ota
.ends sc_int
