# ota: hand analysis

The amplifier of the SC damped integrator: a two-stage Miller OTA on sky130A (nfet_01v8, pfet_01v8,
cap_mim_m3_1 only). The schematic beside this analysis (subcircuit `ota`, pins VDD VSS INP INN OUT IBIAS)
names each device and its role. Every figure marked *sim* was simulated with ngspice on the schematic
(no layout), at tt, 27 C, 1.8 V unless a grid point is named; each *hand* figure is set beside it.

## What the integrator needs

- 1 MS/s: about 480 ns of the integrate phase to settle to 0.05 % (ln 2000 = 7.6 time constants).
- Feedback factor near 1/3 (C1/C2 = 2); the load is the next stage, 1.836 pF, on OUT.
- Linear settling: the closed loop's time constant is 1/(2 pi beta f_u). With f_u = 22 MHz and beta = 1/3,
  tau = 21.6 ns and 7.6 tau = 164 ns; a 0.5 V step at 6 V/us slews for about 80 ns first. About 250 ns in
  all, inside 480 ns. This is a hand estimate; the integrator itself was not simulated (not checked: it has
  no bench yet).
- The rows and limits are the specification's: gain 70 dB, unity-gain frequency 12 MHz, phase margin 60 deg
  (unity-gain feedback, 1.836 pF), output swing 0.4 .. 1.4 V (gain within 6 dB of its value at VCM), slew
  rate 5 V/us each way, input noise 30 nV/rtHz at 1 MHz, offset 5 mV (|mean| + 3 sigma over mismatch), PSRR
  60 dB, supply current 40 uA with IBIAS, device stress 1.98 V; over tt ss ff sf fs, each with nominal,
  high and low MiM, -40 / 27 / 125 C, 1.62 / 1.8 / 1.98 V.

## Topology and why

- **Bias.** IBIAS = **1 uA**, sourced by the bench from VDD into the pin and sunk by the diode XMB. It sets
  the tail XM5 (16 units of XMB: 16 uA). 1 uA keeps the bias's own share of the 40 uA small.
- **Stage 1.** nfet pair XM1/XM2 (INP/INN, common mode 0.9 V) with a pfet mirror XM3/XM4. An nfet pair is the
  only choice at 1.62 V: a pfet pair would need 0.9 V + |Vgs| (about 1.0 V for the pfet_01v8 in weak
  inversion) + the tail's headroom above its inputs. Both the pair and the mirror run in weak inversion: the
  pair for gm per current (noise and unity-gain frequency), the mirror for headroom (X1 and XD sit at
  VDD - 0.99 V, 0.63 V above ground at 1.62 V, and the pair's drains need 0.15 V above the tail at sf, -40 C).
- **Stage 2.** pfet common source XM6 with an nfet sink XM7. XM7 is not a fixed mirror of IBIAS: it is
  mirrored from XM2's side (XMP7 on XD, 2 units, into the diode XMN7, then x9). At rest it carries 18 uA;
  when the output must fall XM2 takes the whole tail and XM7 sinks up to twice that. In a plain Miller stage
  the falling slew rate is (I7 - I_tail) / CL; with 16 uA of tail (set by noise) it would need 27 uA of sink.
  The same path feeds the input forward to OUT around X1, which adds to the loop gain near f_u.
- **Compensation.** Cc = 2.01 pF (four MiM units) from OUT back to X1 through a zero-nulling resistor made of
  two triode nfets, XMZA and XMZB, each with its own gate replica (XMRA, XMRB: diodes from a 1 uA feed to
  X1 and to CZ). In weak inversion a triode nfet at Vds = 0 is a resistor UT / I_sat, with I_sat = 1 uA x
  (W/L of XMZ)/(W/L of XMR) = 3.4 uA, and gm6 = I6 / (n UT): Rz gm6 = I6 / (n x 3.4 uA) is a ratio of currents
  and sizes. Simulated, it holds from 1.72 to 1.91 over the five fet corners, -40 / 27 / 125 C and 1.62 / 1.98 V
  (a single nfet with its gate on VDD gave 1.0 at -40 C and 2.5 at 125 C, and up to 7.9 with its body on VSS). Two devices because a triode nfet with its gate a fixed drive above one terminal saturates
  when the current leaves through that terminal; each device covers one direction, and in slewing the one
  referred to the lower side conducts harder as the voltage across it grows. With one device the output
  relaxed into a large oscillation after a step (simulated); with two it settles cleanly (overshoot 16 mV
  or less over the grid). XCBA/XCBB hold each gate to its side when that side moves faster than 1 uA can
  follow.
- Multi-unit devices are unit cells in parallel (m with the same mult), so every mirror's reference and
  output have the same width: the library's corner threshold shift depends on the instance width, and a 2 um
  diode against a multi-finger tail put the tail 7 % low at sf and 18 % high at fs (simulated, -40 C).

## Devices (tt, 27 C, 1.8 V, unity-gain follower at VCM)

| device | role | W/L (um) | Id hand | Id sim | gm/Id hand | gm/Id sim |
|---|---|---|---|---|---|---|
| XMB | bias diode, IBIAS side | 2/2 | 1 uA | 1.00 uA | 17 | 17.1 |
| XM5 | tail, 16 units of XMB | 16 x 2/2 | 16 uA | 15.4 uA | 17 | 17.2 |
| XM1 | input, INP, drives X1 | 96/1 (8 fingers) | 8 uA | 7.66 uA | 24 | 23.7 |
| XM2 | input, INN, drives XD | 96/1 (8 fingers) | 8 uA | 7.76 uA | 24 | 23.7 |
| XM3 | mirror diode | 8 x 4.5/0.6 | 8 uA | 7.76 uA | 16.5 | 16.5 |
| XM4 | mirror output into X1 | 6 x 4.5/0.6 | 6 uA | 5.82 uA | 16.5 | 16.5 |
| XMPA | feed of the replica XMRA | 4.5/0.6 | 1 uA | 0.92 uA | 16.5 | 16.6 |
| XMPB | feed of the replica XMRB | 4.5/0.6 | 1 uA | 0.92 uA | 16.5 | 16.6 |
| XMP7 | feed of the sink diode | 2 x 4.5/0.6 | 2 uA | 1.96 uA | 16.5 | 16.5 |
| XMN7 | sink diode | 2/1 | 2 uA | 1.96 uA | 16.5 | 16.6 |
| XMRA | replica diode, NGA to X1 | 5/1 | 1 uA | 0.92 uA | 22 | 21.7 |
| XMRB | replica diode, NGB to CZ | 5/1 | 1 uA | 0.92 uA | 22 | 21.7 |
| XMZA | zero resistor, drive from X1 | 17/1 | 0 (triode) | 0.4 uA* | - | gds 77.9 uS |
| XMZB | zero resistor, drive from CZ | 17/1 | 0 (triode) | 0.5 uA* | - | gds 87.8 uS |
| XM6 | second stage, common source | 18 x 3.5/0.5 | 18 uA | 18.1 uA | 16 | 16.3 |
| XM7 | output sink, 9 units of XMN7 | 9 x 2/1 | 18 uA | 18.1 uA | 16.5 | 16.5 |
| XCBA, XCBB | gate hold caps | MiM 10 x 10 | - | - | 206 fF each | - |
| XC1..XC4 | Cc | MiM 4 x 15.7 x 15.7 | - | - | 4 x 502 fF = 2.01 pF | - |

\* XMRB's 0.92 uA returns to X1 through XMZA/XMZB (5 mV across them). Rz = 1/(77.9 + 87.8 uS) = 6.0 kOhm;
hand UT / (2 x 3.4 uA) = 26 mV / 6.8 uA = 3.8 kOhm in deep weak inversion, more because the replica sits in
moderate inversion.

Node voltages (sim): X1 0.828 V, XD 0.815 V, TAIL 0.301 V, NGA 1.398 V, G7 0.657 V, IBIAS 0.640 V.

## Hand figures beside the simulated ones (tt, 27 C, 1.8 V)

| row | hand | sim | how the hand figure is made |
|---|---|---|---|
| DC gain | 77 dB | 76.9 dB | A1 = gm1/(gds1 + gds4 + feeds) = 181/1.9 = 95; A2 = gm6/(gds6 + gds7) = 296/4.0 = 74 |
| unity-gain frequency | 19.8 MHz | 22.1 MHz | Miller path gm1/(2 pi Cc) = 14.3 MHz; the sink's forward path adds g_ff/gm6 = 1.125 gm1/gm6 = 0.69 in quadrature: 14.3/sqrt(1 - 0.69^2) |
| phase margin | 65 deg | 68.9 deg | 90 - atan(fu/p2) + atan(fu/z) - atan(fu/p3) - mirror doublet; p2 = gm6/(2 pi 1.94 pF) = 24 MHz, z = 1/(2 pi Cc (Rz - 1/gm6)) = 30 MHz, p3 = 1/(2 pi Rz C1), C1 about 0.3 pF: 88 MHz, mirror pole gm3/C_XD = 81 MHz (zero at twice); forward path left out |
| output swing, low end | 0.20 V | 0.222 V | XM7 (1 uA/um, L = 1) holds its gds to Vds of about 4 UT + its Vdsat, 0.2 V |
| output swing, high end | 1.65 V | 1.621 V | XM6 in weak inversion: VDD - 0.15 V |
| slew rate, rising | 8.0 V/us | 9.83 V/us | I_tail / Cc = 16 uA / 2.01 pF (XM7 lets go, so none of XM6's current is lost) |
| slew rate, falling | 9.4 V/us bound | 6.18 V/us | 2 I7 / (CL + Cc) = 36 uA / 3.85 pF; less because the tail falls out of saturation as INN = OUT drops toward 0.65 V and XM6 keeps 1 to 3 uA |
| input noise at 1 MHz | 16 nV/rtHz | 21.2 nV/rtHz | sqrt(2 x 4kT gamma / gm1 x (1 + gm3/gm1)), gamma = 0.8; the model's thermal noise of the pair is higher (gamma above 1) and the pair's 1/f adds 4 nV each at 1 MHz |
| systematic offset | 0.7 mV | 0.665 mV | XMPA/XMPB at Vds 0.40 V against XM3's 0.985 V: 2 x gds 0.11 uS x 0.585 V = 130 nA less into X1, / gm1 |
| offset, |mean| + 3 sigma | 4.9 mV | 4.49 mV (200 draws) | sigma: pair sqrt(2) x 3.36 mV um / sqrt(96) = 0.49 mV; mirror (gm_p/gm1) x 5.86 mV um x sqrt(1/A3 + 1/A4) = 1.2 mV; feeds 0.35 mV each: 1.4 mV |
| PSRR (DC) | 82 dB | 98 dB | X1 rides VDD through the mirror, so XM6's Vgs is supply-free; what is left is gds6/(gds6 + gds7) = 0.54 against the loop gain |
| supply current | 37 uA | 36.5 uA | 1 (IBIAS) + 16 (tail) + 2 (sink feed) + 18 (stage 2) |
| stress, largest terminal voltage | < 1.8 V | 1.27 V | no device spans more than the supply; XMP7's Vds (VDD - G7) is the largest, over the follower's step record |

Monte Carlo: the library's tt_mm section, 200 draws (seeds 1000 to 1199), follower at VCM, .op: mean
0.570 mV, sigma 1.306 mV, |mean| + 3 sigma = 4.49 mV. The mirror dominates (pfet_01v8 mismatch 5.86 mV um);
larger mirror units (0.75 um long) gave 3.9 mV but cost 2 deg of phase margin and took the PSRR at sf,
-40 C, 1.62 V under 60 dB, so they were not kept.

## The five fet corners at 27 C, 1.8 V (sim)

| corner | gain dB | f_u MHz | PM deg | SR rise V/us | SR fall V/us | noise nV/rtHz | PSRR dB | I uA | offset mV | swing V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 76.9 | 22.1 | 68.9 | 9.83 | 6.18 | 21.2 | 98.0 | 36.5 | 0.665 | 0.222 .. 1.621 |
| ss | 77.3 | 21.7 | 68.6 | 9.97 | 6.12 | 21.2 | 101.0 | 36.3 | 0.639 | 0.224 .. 1.619 |
| ff | 76.5 | 22.6 | 69.2 | 9.71 | 6.23 | 21.1 | 96.0 | 36.8 | 0.694 | 0.220 .. 1.624 |
| sf | 76.8 | 22.6 | 68.8 | 9.63 | 6.29 | 21.1 | 98.4 | 36.8 | 0.577 | 0.222 .. 1.621 |
| fs | 76.9 | 21.7 | 69.0 | 10.07 | 6.05 | 21.3 | 98.7 | 36.3 | 0.766 | 0.222 .. 1.622 |

## The whole grid (sim)

135 points: tt ss ff sf fs, each with nominal, high and low MiM (the fet section with the library's
high / low capacitor parameters), -40 / 27 / 125 C, 1.62 / 1.8 / 1.98 V. Worst value of each row and
where it occurs:

| row | limit | worst | where | margin |
|---|---|---|---|---|
| DC gain | >= 70 dB | 73.4 dB | fs, high MiM, 125 C, 1.62 V | 3.4 dB |
| unity-gain frequency | >= 12 MHz | 16.5 MHz | ss, high MiM, 125 C, 1.62 V | 37 % |
| phase margin | >= 60 deg | 62.4 deg | ss, low MiM, -40 C, 1.62 V | 2.4 deg |
| swing, low end | <= 0.4 V | 0.269 V | fs, nominal, 125 C, 1.98 V | 0.13 V |
| swing, high end | >= 1.4 V | 1.424 V | ss, low MiM, 125 C, 1.62 V | 24 mV |
| slew rate, rising | >= 5 V/us | 8.27 V/us | sf, high MiM, -40 C, 1.62 V | 65 % |
| slew rate, falling | >= 5 V/us | 5.36 V/us | fs, high MiM, -40 C, 1.62 V | 7 % |
| input noise at 1 MHz | <= 30 nV/rtHz | 28.1 nV/rtHz | fs, high MiM, 125 C, 1.8 V | 6 % |
| offset (single die, systematic) | <= 5 mV | 1.06 mV | fs, high MiM, 125 C, 1.62 V | - |
| PSRR (DC) | >= 60 dB | 70.0 dB | sf, high MiM, -40 C, 1.62 V | 10 dB |
| supply current | <= 40 uA | 37.9 uA | ff, high MiM, 125 C, 1.98 V | 5 % |
| stress | <= 1.98 V | 1.56 V | sf, high MiM, 125 C, 1.98 V (XMP7, Vds) | 0.42 V |

Every row passes at every point. The tight ones are the phase margin (cold, fast nfets, low MiM: the
highest f_u), the falling slew rate (cold, 1.62 V, high MiM) and the high end of the swing at 125 C and
1.62 V. The offset row over mismatch (4.49 mV) was drawn at tt only.

How each was simulated (scratch decks, not the kit's benches): gain, f_u and phase margin from the open
loop, closed at DC by 1 GH from OUT to INN with 1 F from INN to ground, AC on INP; swing from the gain at
10 Hz with the output moved by a DC source in the inductor's path (61 levels, 25 mV apart, interpolated to
the 6 dB point); slew from the follower driven 0.65 / 1.15 / 0.65 V (1 ns edges), 20 % to 80 % of the 0.3 V
span between 0.75 and 1.05 V; noise by .noise of the follower, input-referred, at 1 MHz; PSRR by AC on VDD
of the follower at 10 Hz; current and offset by .op of the follower at VCM; stress as the largest |Vgs|,
|Vgd|, |Vds| of every device over a follower transient at VCM, 0.65, 1.15, 0.65 V, at 1.98 V only.

## Planted faults (tt, 27 C, 1.8 V, sim)

| fault | edit | row, value | twin just inside | twin's value |
|---|---|---|---|---|
| Cc to a tenth | XC1..XC4 w = l = 15.7 to 4.86 (50 fF each) | phase margin -7.3 deg (oscillates) | XC1..XC4 w = l = 14.03 (Cc x 0.80) | phase margin 60.5 deg (x 0.78: 59.5 deg) |
| bias to a tenth | XMB (IBIAS side) w = 2 to 20 | f_u 1.90 MHz, slew 0.71 / 0.55 V/us | XMB w = 2.4 (tail x 0.83) | slew fall 5.18 V/us, f_u 18.4 MHz (w = 2.5: 4.99 V/us) |
| input mis-sized 20 % | XM1 w = 96 to 76.8 | offset -8.99 mV (limit 5 mV, 4 mV over); +20 % (115.2): +8.43 mV | XM1 w = 84.48 (-12 %) | offset -4.84 mV (-13 %: -5.34 mV; +10 %: +4.74 mV) |
| output stage halved | XM7 (sink) m = mult = 9 to 4.5 | phase margin 54.0 deg and slew fall 3.43 V/us; f_u 12.1 MHz; gain and swing still pass | XM7 m = mult = 7 | slew fall 5.14 V/us, PM 68.3 deg (m = 6.5: 4.66 V/us) |

XM6 (the output transistor) halved, m = mult = 18 to 9, is caught by no row at tt, 27 C, 1.8 V: gain 76.3 dB,
swing 0.223 .. 1.598 V, PM 68.6 deg. A third of it (m = 6) still passes (swing high end 1.579 V, PSRR 70 dB).
Weak inversion makes XM6's gm depend on its current, not its width, so only the swing's high end moves
with its width.

## Not checked

- The integrator's settling (0.05 % in 480 ns): hand estimate only; no integrator bench was run.
- The figures above come from the scratch decks listed above; the kit's own benches, run since, are in the next
  section.
- Monte Carlo at any corner but tt, and Monte Carlo of gain, f_u and phase margin: not run.
- Stress at 1.62 V and 1.8 V over the grid: run only at tt, 1.8 V (1.22 to 1.34 V over -40 / 27 / 125 C); at
  1.98 V it was run at all 15 corner sets and three temperatures (1.56 V largest). The lower supplies give
  lower voltages; not simulated.
- Layout, extraction, junction capacitances (the schematic's fets have no drain/source areas) and the deep
  n-wells under XMRA/XMZA and XMRB/XMZB: not done.
- Input common-mode range away from 0.9 V other than the slew steps: not checked.

## On the kit's benches

The kit's benches (`make BLOCK=ota signoff`, `make BLOCK=ota pvt`, `make BLOCK=ota mc`) measure the same block
with the loop gain by Middlebrook's double injection, which keeps INN's capacitance on OUT: at tt, 27 C, 1.8 V
the unity-gain frequency reads 20.6 MHz and the phase margin 67.6 deg (the scratch open loop above, INN driven by
a source, read 22.1 MHz and 68.9 deg); the kit's second .ac, the open loop with a replica of that input on OUT,
reads the same within 0.05%. Over the grid's 135 points every row passes; the worst phase margin is 61.0 deg
(sf with low MiM, -40 C, 1.62 V), the worst unity-gain frequency 15.5 MHz (ss with high MiM, 125 C, 1.62 V), the
others as above within 0.1 of their unit. The planted faults' twins were set again on these benches: Cc x 0.82
passes at 60.3 deg (x 0.80 reads 59.4 deg on the kit's loop gain). Over 500 Monte Carlo draws at tt the offset
reads |mean| + 3 sigma = 4.63 mV (mean 0.63 mV, sigma 1.33 mV).
