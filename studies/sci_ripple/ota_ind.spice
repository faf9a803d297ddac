* ota_ind: the ripple row's first attempt (spec/sci/ripple_attempts.tsv, line `indirect`): the drawn two-stage OTA
* (cells/ota.spice, subcircuit ota) with indirect compensation. A study netlist, not a cell: it runs only in
* studies/sci_ripple.tcl, inside sc_int_ind.spice beside it.
*
* The coupling path it aims at (hand analysis, tt, phi2: feedback factor beta = C2 / (C1 + C2 + Cin) near 0.3, the
* loop's time constant 1 / (2 pi beta f_u) near 25 ns with f_u = 20.6 MHz). In the drawn OTA the second stage is the
* pfet common source XM6 with its source on VDD, and Cc (2.01 pF) ties its gate X1 to OUT: for a VDD edge faster than
* the loop, X1 and OUT move together and XM6 acts as a diode from VDD, so OUT follows the edge (about 1 x 50 mV) and
* the loop pulls it back with 25 ns: an edge 7 ns before the held instant leaves exp(-7/25) = 0.75 of it, some 38 mV
* each way (measured on sc_int as drawn: 47.5 mV p-p, 0.45 dB). A second path, slower: XM2's gate-drain overlap
* (about 24 fF on 96 um) ties the summing node to XD, the pfet mirror's diode, which sits a fixed drop under VDD; a VDD
* step between the reset (phi1e) and the held instant moves the summing node's charge by 24 fF x 50 mV = 1.2 fC, the
* held output by 1.2 fC / C2 (918 fF) = 1.3 mV.
*
* What changes. Cc goes from OUT to K1, the source of a cascode nfet XMC1 between the input nfet XM1 and X1
* (Ahuja's indirect compensation): X1 keeps only XM6's gate-source capacitance and an added MiM pair (XCX1/XCX2,
* 918 fF) to VDD, against XM6's gate-drain and XMC1's gate-drain capacitance (some 30 fF), so X1 follows VDD to
* about 0.97 and XM6's gate-source voltage moves by the rest, 1.5 mV for a 50 mV edge, which the loop sees at X1
* (divided by the first stage's gain at the loop's frequencies): by hand 1 to 2 mV at the output for an edge just before
* the held instant, a fast transient. XMC2 on XM2's side makes XM2's drain K2 a node held by VCAS (referred to VSS),
* so XM2's gate-drain capacitance no longer reaches a node that follows VDD. By hand the OTA's path falls from 47 mV
* to 1 to 2 mV p-p (28 to 34 dB); the block stays limited by the switches' own path (the sw_only view of sc_int as
* drawn: 1.26 mV p-p at tt, 3.1 mV at ss), near 27 dB at tt and 22 dB at ss.
*
* Compensation, by hand. With Cc into K1 the loop's second-order pair from X1 and OUT has w0^2 = gm6 gmc / (CL Cx1)
* and damping (CL + Cc) gmc / (2 CL Cc w0); with X1's own 0.3 pF, gm6 = 295 uS and gmc = 170 uS it was 0.28 (the
* follower's loop gain peaked near 60 MHz and crossed 0 dB again, simulated); the 918 fF from X1 to VDD brings the damping to about 0.6. VCAS is
* two stacked nfet diodes (16/1) fed 2 uA by XMPC from the mirror's gate line, decoupled by two MiM units (918 fF)
* to VSS: a single long diode (0.42/20 at 1 uA) left VCAS so soft that the charge Cc pushes through XMC1's
* gate-source capacitance relaxed over microseconds (settling 0.49 % in the step bench, simulated).
* The zero resistor and its replicas go (K1 is the resistor: 1 / gmc = 5.9 kOhm, near 2 / gm6). XM4 takes the 8
* units XM1 needs (the replica feeds that made up its 2 uA are gone). The output sink XM7 stays on XD's side as drawn.
*
* tt, 27 C, 1.8 V, unity-gain follower at VCM (.op): X1 0.828 V, XD 0.816 V, TAIL 0.299 V, K1 0.507 V, VCAS 1.209 V,
* supply current 38.2 uA with IBIAS.
.subckt ota_ind VDD VSS INP INN OUT IBIAS
* bias diode and tail, as drawn (1 uA, 16 units: 16 uA)
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=16 m=16
* input pair, as drawn, each under a cascode
XM1 K1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8
XM2 K2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8
* cascodes, gate on VCAS: K1 and K2 are held from VSS's side; Cc feeds K1
XMC1 X1 VCAS K1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
XMC2 XD VCAS K2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
* pfet mirror load: diode XM3 and output XM4, 8 units each of 4.5/0.6
XM3 XD XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=8 m=8
XM4 X1 XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=8 m=8
* VCAS: 2 uA from the mirror's gate line into two stacked nfet diodes, decoupled to VSS
XMPC VCAS XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=2 m=2
XMCB1 VCAS VCAS NCB VSS sky130_fd_pr__nfet_01v8 w=16 l=1
XMCB2 NCB NCB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1
XCV1 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCV2 VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* output sink, as drawn: fed from XD (2 units) into its diode, 9 units on OUT
XMP7 G7 XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=2 m=2
XMN7 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM7 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=9 m=9
* second stage, as drawn
XM6 OUT X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 mult=18 m=18
* X1 to VDD: two MiM units (918 fF), so X1 follows VDD and the X1 / OUT pair is damped
XCX1 X1 VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCX2 X1 VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Cc: the drawn four MiM units (2.01 pF), from OUT to the cascode node K1
XC1 K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC2 K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC3 K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC4 K1 OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends ota_ind
