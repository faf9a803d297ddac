* th_ideal: the ideal reference of a track-and-hold, same pins and clock sense as the blocks: a linear
* switch of resistance RON while CLK is above VDD/2 (1e-15 S below), and an ideal capacitor CS. Nothing
* draws supply current. The kit writes RON, CS and the threshold from spec/.
* The resistance is a resistor R1, so .noise sees its thermal noise and the ideal's sampled noise is
* kT/C; the switch B1 behind it conducts 1000/RON in track (0.1% of the resistance). It is a behavioural
* conductance, not ngspice's `S` element: .ac sees `S` open whatever its control voltage.
* The tanh turns the switch within about 10 mV of the threshold, a step to the solver.
* G is the gate of an ideal bootstrapped switch: VIN plus VDD in track, so its gate-source variation is 0.
.subckt th_ideal VDD VSS CLK VIN VOUT
R1 VIN NS @IDEAL_RON@
B1 NS VOUT I = V(NS,VOUT) * (1e-15 + (1e3/@IDEAL_RON@) * 0.5 * (1 + tanh((V(CLK,VSS) - @VT@) / 0.005)))
C1 VOUT VSS @IDEAL_C@
BG G VSS V = V(VIN,VSS) + V(VDD,VSS) * 0.5 * (1 + tanh((V(CLK,VSS) - @VT@) / 0.005))
.ends th_ideal
