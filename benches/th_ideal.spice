* th_ideal: the ideal reference of a track-and-hold, same pins and clock sense as the blocks:
* a linear switch, conductance 1/RON while CLK is above VDD/2 and 1e-15 S below, and an ideal
* capacitor CS. Nothing draws supply current. The kit writes RON, CS and the threshold from spec/.
* The switch is a behavioural conductance, not ngspice's `S` element: .ac sees `S` open
* whatever its control voltage, which would make the ideal track bandwidth read near DC.
* The tanh turns the switch within about 10 mV of the threshold, a step to the solver.
.subckt th_ideal VDD VSS CLK VIN VOUT
B1 VIN VOUT I = V(VIN,VOUT) * (1e-15 + (1/@RON@) * 0.5 * (1 + tanh((V(CLK,VSS) - @VT@) / 0.005)))
C1 VOUT VSS @CS@
.ends th_ideal
