# sc_int: hand analysis

The SC damped integrator of the mission's neighbour block, after Introduction to Time-Varying Electrical Networks,
Lecture 68, LPTV networks with sampled outputs: Switched capacitor circuits (slide 07:19). Its schematic
(`sc_int.spice`, with `sci_sw.spice`, `sci_clk.spice`, `sci_nor2.spice`, `sci_dly.spice`, `sci_caps.spice` and the
OTA of `ota.spice`) names every device. Figures marked *sim* are the kit's benches on the schematic at tt, 27 C,
1.8 V; each hand figure is in `sc_int.hand.tsv`.

## Transfer

phi1 (CLK high): C1's bottom plate A on VIN, its top plate B on VCM; C2 shorted (S to VOUT), the OTA a follower at
VCM. phi1e opens B's switch and the reset first, then phi1 opens the input's transmission gate (bottom-plate
sampling: the charge the input switch injects lands on a capacitor whose other plate already floats). phi2 (CLK
low): A to VCM, B to S; the charge C1 (VCM - VIN) moves onto C2. Charge on S with the OTA's offset Vos and the
summing node's capacitance Cp:

    Vout - VCM = (C1/C2) (Vin - VCM) + (1 + C1/C2 + Cp/C2) Vos

sampled at the end of phi2 of period n, the input taken at the end of phi1 half a period before, and C2 empty at
the start of every phi2: H(z) = (C1/C2) z^(-1/2), no memory, DC gain C1/C2 = 2. With the OTA's finite gain A:
H = (C1/C2) / (1 + (1 + C1/C2 + Cp/C2) / A). The ideal reference (`benches/sci_ideal.spice`): the same with A = 1e6,
no Cp, no offset.

## Sizes

- C1 four and C2 two MiM units of 15 x 15 um (459 fF each by the model): C1 1.836 pF, C2 0.918 pF. The size is set by
  the SNR row (below): 10 um units would put kT/C1 times (C1/C2)^2 at (141 uV)^2, against (95 uV)^2 here.
- The input switch is a transmission gate, nfet 24 / 0.15 um and pfet 48 / 0.15 um: an nfet alone at VIN = 1.15 V
  has Vgs - Vth near 0.1 V at ss. Its size is set by SFDR: the tracking error R(vin) C1 dvin/dt distorts (Distortion
  in a Sampling Switch, VLSI Data Conversion Circuits, Lecture 6); measured on the schematic at tt with an ideal OTA
  and ideal capacitors, SFDR 56.4, 61.9, 68.1 and 73.9 dB at nfet widths 2, 4, 8 and 16 um (the pfet twice); with
  every part real, 16 um read 68.9 dB at ss and 24 um 72.3 dB (77.5 at tt).
- XS2 and XS4, C1's plates to VCM and to S in phi2: nfet 8 / 0.15 um. Both sit near VCM, where an nfet with its gate
  at 1.8 V has little drive at ss (Vsb 0.9 V): at 2 um their resistance in series with C1 slowed the phi2 loop to a
  time constant near 65 ns at ss (50 ns with an ideal amplifier), and the settling error read 0.077 % at ss; at
  8 um 0.0001 %. XS3, C1's top plate to VCM in phi1: 4 / 0.15 um (it carries C1's tracking current). XS5, the
  reset: 1 / 0.15 um.
- The clock generator: two cross-coupled NORs, each phase's chain an inverter (`clk_inv`) after a delay cell
  (`sci_dly`: a narrow inverter into two 4 x 4 um MOS capacitors). Sim: phi2 falls 3.1 ns after CLK rises and
  phi1e rises 1.4 ns later; phi1e falls 3.1 ns after CLK falls, phi1 4.6 ns later, phi2 rises 1.4 ns after that.
  A delay cell of long channels (l = 4 um) first drove its output 0.8 V past the rails through its own
  gate-drain charge (the stress row read 2.6 V).

## Rows, hand against simulation (tt)

| row | hand | how | sim |
|---|---|---|---|
| gain_err | 0.048 % | (1 + C1/C2 + Cp/C2) / A, A = 7000 (77 dB, the OTA's), Cp about 0.3 pF (the input pair's 96 x 1 um gates in weak inversion, the switches' junctions) | 0.053 % (0.052 .. 0.057 % over tt, ss, ff, hh, ll) |
| settle | 0.0002 % | slewing about 65 ns at 7.5 V/us (the OTA's tail over Cc, the phi2 load CL + C2 (1 - beta) = 2.5 pF), then 430 ns of linear settling at tau = 1 / (2 pi beta fu) = 32 ns: e^-13 | 0.0014 % (0.0089 % at hh, the largest) |
| int_sfdr | 82 dB | the input gate's resistance about 400 Ohm at VCM, moving by about 30 % over the range: HD2 near w R C1 r1 A / 2 = 8e-5 | 77.5 dB (72.3 dB at ss, the lowest) |
| phi2_gain | 77 dB | the OTA's own gain (`ota.md`) | 76.9 dB |
| phi2_pm | 90 deg | beta = C2 / (C1 + C2 + Cp) = 0.30, crossing near beta fu = 6.2 MHz, the output pole gm6 / 2.5 pF near 19 MHz met by the zero resistor's zero | 94.2 deg (92 .. 96 deg over the corners) |
| int_snr | 63.6 dB | kT/C1 (C1/C2)^2 = (95 uV)^2; the OTA's 21 nV/rtHz times 1/beta = 3.3 over pi/2 times the crossing: (212 uV)^2; against (354 mV)^2 | 61.8 dB (61.5 dB at ll) |
| int_ripple | 0 dB | a VDD edge late in phi2: the PMOS output stage's gate is tied to VOUT by Cc above the crossing, so VOUT follows VDD and the loop has no time left to pull it back; an edge late in phi1 leaves S at the disturbed level when the reset opens | -0.3 dB (-0.6 .. -0.2 dB over the corners) |
| int_idd | 37 uA | the OTA's 36.5 uA with IBIAS; the clock about 0.5 uA (150 fF of gates at 1.8 V, 1 MHz, twice) | 37.7 uA |
| int_stress | 1.8 V | the rails | 1.89 V (phi2 pulled under VSS through its switches' gates when C1's plates jump) |
| int_offset | 4 mV | (1 + C1/C2) times the OTA's 0.67 mV (2 mV), and about as much again from the charge XS4's channel (8 x 0.15 um, 0.3 V of drive at VCM: 3 fC) moves between S and B | 4.56 mV (the held output under VCM) |

The ripple row misses: `spec/sci/ripple_attempts.tsv` records the attempts, and the one list holds the row with its
best figure.
