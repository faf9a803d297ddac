* amp_ideal: the ideal reference of an amplifier, same pins as the blocks: a transconductance of 1 mS into a
* noiseless R || C whose DC gain is IDEAL_GAIN and whose one pole puts the unity-gain frequency at IDEAL_UGF
* (pole at IDEAL_UGF / IDEAL_GAIN), buffered to OUT by an ideal source. No slew limit, no swing limit, no offset,
* no noise (noisy=0), no path from VDD to OUT. IBIAS takes the bench's bias current into VSS through a
* noiseless 1 kOhm, so the ideal's supply current is the bench's IBIAS alone.
.subckt amp_ideal VDD VSS INP INN OUT IBIAS
RIB IBIAS VSS 1k noisy=0
G1 VSS NP INP INN 1e-3
R1 NP VSS {@IDEAL_GAIN@ / 1e-3} noisy=0
C1 NP VSS {1 / (6.283185307179586 * (@IDEAL_GAIN@ / 1e-3) * (@IDEAL_UGF@ / @IDEAL_GAIN@))}
E1 OUT VSS NP VSS 1
.ends amp_ideal
