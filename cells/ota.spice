* ota: two-stage Miller OTA for the SC damped integrator (1 MS/s, feedback factor near 1/3, 1.836 pF
* next-stage load). VDD 1.8 V, input and output common mode 0.9 V. Its hand analysis, with the simulated
* figures set beside each hand figure, is written down next to this schematic.
* Bias: the bench sources IBIAS = 1 uA from VDD into the pin. The diode XMB (one unit, 2/2) sinks it and
* sets the gate line of the tail XM5 (16 parallel units of XMB's size: 16 uA).
* Stage 1: the nfet pair XM1 (INP) / XM2 (INN), weak inversion, drives the pfet mirror XM3 (diode, on XD) /
* XM4 (into X1). Every pfet on the mirror gate XD is a unit of 4.5/0.6 um, so each carries the
* diode's current per unit: XM3 8 units, XM4 6, the replica feeds XMPA and XMPB 1 each, and XMP7 2 units
* for the output sink. The replica feeds' current reaches X1 in DC (through XMRA, and through XMRB and the
* zero resistor), so XM4 plus XMPA plus XMPB make the 8 units that balance XM1 at X1.
* Stage 2: the pfet common source XM6 (18 units, gate X1) and the nfet sink XM7 (9 units of the diode XMN7,
* fed by XMP7): 18 uA at rest. The sink follows XM2's current: when the output must fall XM2 takes the
* whole tail, XD falls and XM7 sinks up to twice its rest current (the falling slew rate); when it must rise
* XM7 lets go and XM6 sources. At high frequency this path also feeds the input forward to the output
* without passing X1.
* Compensation: Cc = four MiM units XC1..XC4 (15.7 x 15.7 um, 2.01 pF) from CZ to OUT, in series with the zero
* resistor between X1 and CZ, two triode nfets in parallel (XMZA, XMZB). Each one's gate is a replica: XMRA
* is a diode from NGA to X1 carried by XMPA (1 uA), so XMZA's gate stands one diode drop above X1; XMRB does
* the same from NGB to CZ. In weak inversion a triode nfet at Vds = 0 conducts like a resistor UT / I, with I
* the current it would carry saturated at that gate drive (1 uA times its W/L over the replica's), and XM6's
* gm is I6 / (n UT); so Rz gm6 is a ratio of currents and sizes, near 2 at every corner from -40 to 125 C,
* and the left-half-plane zero 1 / (Cc (Rz - 1/gm6)) sits near the output pole gm6 / CL.
* Two devices, each referred to one side: a triode nfet whose gate is held a fixed drive above one terminal
* saturates when that terminal is the source, i.e. when the current runs from the other side. In slewing
* the device referred to the lower terminal carries the current, its drive grows with the voltage across it,
* and Cc stays tied to X1 (with one device the loop lost Cc and relaxed into oscillation). XCBA / XCBB (one
* MiM unit each) hold each gate to its side when that side moves faster than 1 uA can follow.
* The replica and zero nfets have their body on their own side (X1 or CZ): each side's pair sits in an
* isolated p-well in a deep n-well, as the kit's switch does. Multi-unit devices are written with m (the
* units in parallel) and mult (the same count, so the library scales each unit's mismatch).
.subckt ota VDD VSS INP INN OUT IBIAS
* bias diode (IBIAS side of the tail mirror): 1 uA, W/L 2/2, gm/Id 17
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
* tail current source: 16 units of XMB in parallel (16 uA), W/L 2/2 each, gm/Id 17
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=16 m=16
* input pair, 8 uA each, W/L 96/1 in 8 fingers, weak inversion, gm/Id 23.7
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8
XM2 XD INN TAIL VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8
* mirror load: diode XM3 (8 units of 4.5/0.6, 8 uA) and output XM4 (6 units, 6 uA), gm/Id 16.5
XM3 XD XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=8 m=8
XM4 X1 XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=6 m=6
* replica feeds, one unit each (1 uA), gm/Id 16.5
XMPA NGA XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6
XMPB NGB XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6
* output sink feed, 2 units (2 uA), gm/Id 16.5
XMP7 G7 XD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.6 mult=2 m=2
* output sink diode, 2 uA, W/L 2/1, gm/Id 16.6
XMN7 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
* zero-resistor replicas: diodes, 1 uA each, W/L 5/1, weak inversion (gm/Id 21.7), body on source
XMRA NGA NGA X1 X1 sky130_fd_pr__nfet_01v8 w=5 l=1
XMRB NGB NGB CZ CZ sky130_fd_pr__nfet_01v8 w=5 l=1
* zero resistor: two triode nfets in parallel, W/L 17/1 each (3.40 x the replica), Vds 0, together 6.0 kOhm at tt
XMZA X1 NGA CZ X1 sky130_fd_pr__nfet_01v8 w=17 l=1
XMZB CZ NGB X1 CZ sky130_fd_pr__nfet_01v8 w=17 l=1
* gate hold capacitors: one MiM unit each, 10 x 10 um (206 fF)
XCBA NGA X1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBB NGB CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* second stage: common-source pfet, 18 units of 3.5/0.5 in parallel (18 uA), gm/Id 16.3
XM6 OUT X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 mult=18 m=18
* output sink: 9 units of XMN7 in parallel (18 uA at rest), gm/Id 16.5
XM7 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=9 m=9
* compensation capacitor Cc: four MiM units, 15.7 x 15.7 um, 4 x 502 fF = 2.01 pF
XC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends ota
