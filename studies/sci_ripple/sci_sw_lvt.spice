* sci_sw_lvt: the integrator's switches of cells/sci_sw.spice for the ripple row's third attempt
* (spec/sci/ripple_attempts.tsv, line `vssref_clk`): every nfet switch a low-Vt nfet (nfet_01v8_lvt), XS3 twice as
* wide, the phases from sci_clk_rf.spice (the gate drivers on a filtered VDDF). A study netlist, not a cell
* (studies/sci_ripple.tcl). Nodes as in cells/sci_sw.spice.
* The switches' own path from VDD to the held output (hand analysis, tt; the sw_only view of sc_int as drawn, real
* switches and clock cells with an ideal amplifier and capacitors, reads 1.26 mV p-p, 32.0 dB, at tt, 3.1 mV p-p,
* 24.1 dB, at ss):
* - the tracking lag: C1 follows VIN through the transmission gate and XS3, which holds the top plate at VCM = 0.9 V
*   with its gate at VDD; an nfet_01v8 source at 0.9 V has its threshold raised near 0.8 V, so XS3 barely conducts
*   and its resistance follows VDD: 2.98 kOhm at 1.775 V, 1.68 kOhm at 1.825 V (w = 4, .op; the gate's nfet: 619 and
*   369 Ohm at VIN = 0.9 V). The charge kept at phi1e is C1 (VIN(t - tau) - VCM) with tau = (R_TG + R3) C1, so the
*   level of VDD moves the sampling instant by 1.5 kOhm x 1.836 pF = 2.8 ns p-p; at the tone's largest slope
*   (0.25 V x 2 pi x 109 kHz = 0.17 mV/ns), times C1/C2 = 2: 0.95 mV p-p. A least-squares fit of the sw_only view's
*   held difference on (VDD level x VIN slope) at phi1e reads 2 x 50 ns/V, 0.87 mV p-p;
* - the channel charge: XS3's (W L Cox = 4 x 0.15 x 8.5 fF/um2 = 5 fF, half of it onto the top plate, and its
*   overlap) follows its gate's level when it opens at phi1e, and XS4's (2.6 fF and two overlaps) follows phi2's
*   level while it conducts; the two cancel while VDD holds, and a step between phi1e and the held instant moves the
*   held output by about 3.5 fF x 50 mV / C2 = 0.19 mV (the same fit: 0.18 mV);
* - at ss the phi2 switches XS2 and XS4 (nfet_01v8 at 0.9 V, w = 2: 6.8 and 3.8 kOhm at tt) have not finished the transfer
*   at the held instant, and a VDD edge in phi2 changes how far they got: up to 1.8 mV, rising edges only.
* What changes and its figure by hand: low-Vt nfets conduct at 0.9 V with room (at 1.775 / 1.825 V, .op: XS3 at
* w = 4 955 / 715 Ohm, at w = 8 447 / 340 Ohm; the gate's nfet at w = 16 223 / 170 Ohm), so the swing of R_TG + R3
* with the level falls from 1.49 kOhm to 0.15 kOhm, ten times; the filtered VDDF (17 mV p-p by hand for the 50 mV
* square) takes both terms down by 3 more, the lag's to some 0.03 mV p-p and the charge's, with XS3's doubled
* channel (about 7 fF to the top plate), to some 0.13 mV; the slow transfer at ss goes with the low-Vt phi2
* switches (2 x 2 um). By hand the switches' path is near 0.15 mV p-p (50 dB alone); with ota_vss's own 0.2 to
* 0.4 mV the block comes to 0.3 to 0.55 mV p-p, 39 to 44 dB.
* Simulated steps on the way (sw_only view, tt / ss / ff): XS3 and the gate's nfet low-Vt only 40.2 dB at tt; every
* nfet switch low-Vt 40.3 / 37.3 / 42.0 dB; with the drivers on VDDF through 0.94 MOhm and 2.3 pF 42.5 / 37.7 / 46.0;
* with 4.59 pF 47.3 / 42.5 / 50.4; with XS3 at w = 8 (this netlist) the study's figures.
* Low-Vt nfets off: every switch's gate goes to VSS with both sides near 0.9 V (0.65 V at the least), so their
* gate-source voltage is at most -0.65 V when off.
.include sci_clk_rf.spice
.subckt sci_sw_lvt VDD VSS CLK VIN VCM A B S VOUT
XCK CLK P1E P1 P1B P2 VDD VSS sci_clk_rf
* the input switch, a transmission gate on phi1 (the nfet low-Vt)
XS1N A P1 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
XS1P A P1B VIN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15
* C1's bottom plate to VCM on phi2
XS2 A P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* C1's top plate to VCM on phi1e (twice the drawn width), to the summing node on phi2
XS3 B P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XS4 B P2 S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* C2 reset on phi1e
XS5 S P1E VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends sci_sw_lvt
