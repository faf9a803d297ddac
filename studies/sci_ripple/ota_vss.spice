* ota_vss: the ripple row's second and third attempts (spec/sci/ripple_attempts.tsv, lines `vssref` and
* `vssref_clk`): a two-stage Miller OTA whose signal nodes are referred to VSS. A study netlist, not a cell: it runs
* only in studies/sci_ripple.tcl, inside sc_int_vss.spice and sc_int_vss_clk.spice beside it. Same pins as ota.
*
* Why (hand analysis of the path from VDD to the held output, tt, phi2). In the drawn OTA a VDD edge reaches OUT
* through the pfet common source, whose gate is tied to OUT by Cc: OUT follows the edge and the loop (25 ns) pulls it
* back, so an edge in the last tens of ns of phi2 is held almost whole (47.5 mV p-p measured). Here:
* - the second stage is the nfet common source XM6 (source on VSS), loaded by the pfet XM7 whose gate line PL stands a
*   fixed drop under VDD (the diode XPL at 2 uA, and two MiM units, 918 fF, from PL to VDD): XM7's current holds
*   when VDD moves. What is left is the charge PL must take back through its diode: for XM7's gate-drain capacitance
*   Cgd7 (some 5 fF on 20 um) it is (gm7 / gmPL) Cgd7 x 50 mV = 10 x 5 fF x 50 mV = 2.5 fC, spread over PL's time
*   constant (1.2 pF / 15 uS = 80 ns) rather than dumped at once: by hand under 1 mV on OUT before the loop, 0.1 to
*   0.3 mV held;
* - the first stage is a pfet pair (pfet_01v8_lvt: at VCM = 0.9 V the pair's source sits 0.45 V above the inputs; a
*   pfet_01v8 would need about 1.0 V, which leaves the tail no room under 1.8 V) into an nfet mirror (XM3/XM4), so X1
*   and XD are referred to VSS; the pair's body is its own source TAIL (a well of its own), since a body on VDD would
*   couple its gate-body capacitance (about 150 fF) straight from VDD into the summing node: 150 fF x 50 mV / C2 =
*   8 mV;
* - the tail XM5 is fed from the gate line PT, which stands a fixed drop under VDD (diode XPT), so the tail current
*   holds; its small dependence on VDD (the feed XMFT's output conductance, 0.1 uS at 1 uA, and the tail's own)
*   moves TAIL by about 0.4 mV per 50 mV (the follower's .dc slope dTAIL/dVDD: 0.0078, simulated), and TAIL reaches
*   the summing node through XM2's gate capacitance (225 fF to its source and body): 0.4 mV x 225 fF / C2 = 0.1 mV
*   held for a step inside the island's life (from the reset at phi1e to the held instant);
* - Cc (three MiM units, 1.38 pF) from OUT to X1 through a poly resistor (res_high_po 1 x 17 um, 5.9 kOhm, near
*   2 / gm6), all on VSS-referred nets.
* By hand the OTA's own path is 0.2 to 0.4 mV p-p (42 to 48 dB); the block stays limited by the switches as drawn
* (sw_only view: 1.26 mV p-p at tt, 3.1 mV at ss): near 31 dB at tt and 24 dB at ss for `vssref`.
* Set after the first simulations of the OTA alone in the integrator (the amp_only view, sc_int with ideal switches
* and capacitors): XCL at 206 fF (one 10 x 10 unit) gave 42.8 / 44.0 / 42.2 dB at tt / ss / ff, none 38.4 / 39.3 /
* 38.0, one 15 x 15 unit 46.2 / 45.5 / 45.8, two 47.6 / 45.6 / 48.3; the tail and PT diode at 4/2 units rather than
* 1/2 (lower drain-source saturation voltage) then 48.0 / 47.4 / 48.2 dB (this netlist). With XCL at 206 fF, longer
* bias nfets lowered TAIL's VDD slope (0.0063 at 4/4, 0.0047 at 8/8 with the tail at 2/4) but slowed the IBIAS node,
* which the gate lines' overlap kicks: 41.9 dB (4/4) and 39.3 dB (8/8) at tt against 42.8, so they were not kept.
*
* Devices at tt, 27 C, 1.8 V, unity-gain follower at VCM (.op): XM1 6.93 uA, gm 113 uS (gm/Id 16.3); XM6 19.9 uA, gm
* 377 uS; XM7 gm 154 uS; XPL gm 15.5 uS; X1 0.617 V, XD 0.619 V, TAIL 1.344 V, PT 0.685 V, PL 0.607 V, IBIAS 0.640 V;
* supply current 37.7 uA with IBIAS (the amplifiers' dc bench).
.subckt ota_vss VDD VSS INP INN OUT IBIAS
* bias: the IBIAS diode (1 uA, 2/2) and two nfet feeds of its size: 1 uA into PT's diode, 2 uA into PL's
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMFT PT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMFL PL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2
* gate lines a fixed drop under VDD: PT (tail, units 4/2) and PL (load, units 1/2)
XPT PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
XPL PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 mult=2 m=2
XCL1 PL VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCL2 PL VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* tail: 14 units of XPT (14 uA)
XM5 TAIL PT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=14 m=14
* input pair, low-Vt pfets, body on TAIL; XM1 (INP) drives X1, XM2 (INN) the mirror's diode
XM1 X1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8
XM2 XD INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8
* nfet mirror load, units 2/1 at 1 uA each
XM3 XD XD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7
XM4 X1 XD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7
* second stage: nfet common source, 20 units of the mirror's (20 uA, so X1 sits at XD), pfet load 20 units on PL
XM6 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=20 m=20
XM7 OUT PL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 mult=20 m=20
* compensation: poly resistor from X1, Cc three MiM units (1.38 pF) to OUT
XRZ X1 CZ VSS sky130_fd_pr__res_high_po w=1 l=17
XC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends ota_vss
