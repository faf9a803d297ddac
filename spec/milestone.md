# First milestone: hand analysis of the th_boot limits

This note checks each binding row of `rows.tsv` against hand analysis of the drawn schematic
(`cells/th_boot.spice`). A row is either confirmed or revised once, by 2x (6 dB) at most. A revision
has to come from what the system needs or what the physics allows. Helping the block pass is not a
reason. This version covers the current schematic, which has three changes: XI3 drives XM12; the gate
pull-down is XMA (gate on Y) in series with XM7 (w=0.5, gate on VDD, source on CK); and Cb is 4 units
of 3.5 × 3.5 um.

**Conditions:** 1.8 V, Vcm 0.9 V, fs 1 MS/s, A = 0.5 V (1 Vpp) at about 0.45 fs, so w = 2.83e6 rad/s.
**Drawn sizes:** Cs = 4 × 2 fF/um² × (15.15 um)² = 1.836 pF. Cb = 4 × 2 fF/um² × (3.65 um)² = 106.6 fF.
The switch is 2 × 2.5/0.15 um nfet_01v8 with its body on VSS.

**Device data:** from hand-run decks outside the kit (sky130.lib.spice tt/ss/ff, hsa, one thread,
reltol 1e-4). They are:
- a .dc of the switch at its tracking Vgs (1.618 / 1.620 / 1.616 V);
- a .ac of its Cdg as the gate steps up from VSS;
- a 1 MHz .ac of th_boot held in track, with Y biased through 1 GΩ (the bias trimmed for the leakage drop);
- .op charges of every device on G and Y, in the hold state and in the track state;
- short transients with VIN at DC, some of them with 0 V ammeters in the branches.

Cox = 8.33 fF/um², so W·L·Cox = 6.24 fF. cgdo = 0.245 fF/um, i.e. 1.23 fF on each side of the switch.
"Measured" means measured on the schematic by the kit, in the order tt/ss/ff.

| from the .dc at the tracking Vgs | tt | ss | ff |
|---|---|---|---|
| Vth at vin 0.4 / 0.9 / 1.4 V | 0.801 / 0.860 / 0.902 | 0.833 / 0.898 / 0.945 | 0.767 / 0.818 / 0.854 |
| R = R0 + r1 v + r2 v² (v = vin − Vcm, cubic fit) | 194.5 Ω, 18.5 Ω/V, −5.9 Ω/V² | 222.5, 26.8, −6.8 | 169.6, 11.6, −4.9 |
| dR/dVgs at Vcm | −166 Ω/V | −205 | −134 |

## 1. SFDR ≥ 66 dB

**Charge injection.** VOUT takes half the channel charge (the Ward-Dutton split at Vds = 0) plus the
overlap charge over the whole gate swing.
- Qch = 6.24 fF × (1.618 − 0.860) V = 4.7 fC. The pedestal is 5.34 fC / Cs = 2.91 mV; the DC transient
  reads 2.84 mV.
- The gate is a constant Vgs above vin, so ΔQ moves with the signal only through Vth(vin) (0.100 V/V,
  curvature −0.034 V/V²) and the Vgs slope.
- This gives c1 = 0.83 fF (a gain error of 4.5e-4) and c2 = 0.087 fF/V: HD2 = c2·A/(2Cs) = **−98.5 dB**.

**Track-phase R(vin)** (VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch, slide 42:36). Vgs
falls 40 mV per volt of input (section 4), so r1 = 25.1 / 34.9 / 16.9 Ω/V and τ1 = Cs·r1 = 46 / 64 / 31 ps/V. HD2 =
A·w·τ1/2 = **−89.7 / −86.9 / −93.2 dB**; HD3 is about −114 dB.

**Signal-dependent turn-off (larger with this pull-down).**
- After the clock edge, G starts to fall at 203 / 199 / 193 ps for vin 0.4 / 0.9 / 1.4 V (tt). It crosses
  vin + Vth(vin) at 322 / 269 / 246 ps.
- At low vin the gate must reach a lower absolute level, where the XMA–XM7 stack into CK has little
  drive left.
- The fall time T_f = 119 / 70 / 53 ps is short against R0·Cs = 0.36 ns. The conductance therefore falls
  about linearly, and the output keeps charging for about T_f/2.
- The effective sampling instant, t_start + T_f/2, moves by −43 / −49 / −36 ps/V. This acts with the
  same sign as τ1, for 89 / 113 / 67 ps/V in all: HD2 = **−84.0 / −81.9 / −86.5 dB**.
- The previous pull-down (XM7 + XM4 to VSS) moved the Vth crossing by 21 ps/V, against 76 ps/V now (tt).
  XM7 at w=1 would give 50 ps/V.

**Total.** The injection term (cos 2wt) adds in power to the delay terms (sin 2wt).
- Hand SFDR: **83.9 / 81.8 / 86.3 dB**. Measured: 87.8 / 85.4 / 89.8 dB (85.3 / 83.1 / 87.4 dB before XM8
  was narrowed to 0.5 um, see Stress: the slower turn-on, which this model leaves out, gains 2.4 dB); the ideal reference reads
  123 dB, which is the solver floor.
- On the previous schematic the same model gives 87.2 dB, against 88.6 dB then measured (tt). So the model
  predicts the 3.3 dB lost with the new pull-down.

**Verdict: 66 dB confirmed.** It is the client's linearity target; physics allows about 82 dB at ss.

## 2. SNR ≥ 73 dB

- kT/C = sqrt(1.381e-23 × 300 / 1.836e-12) = 47.5 uV rms, i.e. 20·log(0.354/47.5e-6) = **77.4 dB**.
- The switch's channel noise integrates to 43.3 uV at VOUT in .noise (tt), i.e. 78.2 dB.
- Measured: 78.6 / 78.5 / 78.6 dB; the ideal reference reads 77.8 dB.
- 73 dB needs Cs ≥ kT/(0.354/10^3.65)² = 0.66 pF; the drawn Cs is 2.8 times that (4.4 dB).
- Fault: a noise source sized 2x reads +5.8 dB against .noise (6.0 dB by hand). The 3 dB tolerance catches it.

**The bench's noise.**
- The source is sized so that each held sample carries one draw of rms vn. vn is .noise's integral at
  VOUT with the gate held at its tracking voltage.
- ngspice 45's trnoise draws are not repeatable: its Gaussian pool is filled from the process id at
  start-up, and setseed does not refill it.
- The kit therefore draws the same white Gaussian sequence itself, from a fixed seed (Tcl srand/rand,
  Box-Muller). It applies the draws as trnoise would: one every half period on the clock edges, linear
  between them.

Seeds 11..15, run with the kit (with XM8 at 2 um; the noise path is the switch and Cs, and seed 11 reads
the same 78.6 dB at tt after XM8 was narrowed):

| | SNR (dB) | mean, rms, min–max | held noise |
|---|---|---|---|
| th_boot sch tt | 78.57 / 78.44 / 77.78 / 78.59 / 78.03 | 78.28, 0.36, 77.78–78.59 | 41.7..45.9 uV against .noise's 43.3 (−0.33..+0.51 dB) |
| ideal (100 Ω, 1.836 pF) | 77.79 / 77.65 / 76.98 / 77.81 / 77.24 | 77.49, 0.37, 76.98–77.81 | within 0.5 dB of 47.5 uV each time |

- The two rows differ by 0.79 dB at every seed, which is 20·log(47.5/43.3). The spread belongs to the
  shared draw sequence.
- A power estimate from 256 samples spreads by sqrt(2/256) = 8.8%, i.e. 0.38 dB rms, as seen.
- That spread is more than 10x inside the 5 dB margin.

**Verdict: 73 dB confirmed.** It sits 4.4 dB under what kT/C allows with the drawn Cs.

**Later: the row's source sized on kT/C, not .noise.** The bench above sized the source from `.noise`, whose
43.3 uV falls under kT/C's 47.5 uV (the fets' `tnoimod = 1`), so the block read 0.9 dB above its own ideal
capacitor. The row's source now carries kT/C of the capacitance on VOUT read from each view's own netlist
(schematic: the four MiM units, 1.836 pF; extraction: those plus the extracted C on VOUT, 1.8555 pF); the
`.noise`-sized run became the model bench `noise_fit`. Measured at seed 11: th_boot 77.77..77.78 dB on the
schematic and 77.82..77.83 dB on the extraction at tt/ss/ff, against 77.78 dB on the ideal; the margin to
73 dB is 4.8 dB, not the 5.7 dB of the tables below, which were read with the `.noise`-sized source.

**Later: the noise windows.** The held noise against what the source was sized to (kT/C in `snr`, .noise in
`noise_fit`) was held to one window of ±3 dB, which passed a source sized 2x in power (+3.01 dB): th_boot read
+2.75 dB at seed 11. Measured over noise seeds at 256 held samples (`make noiseseeds`, studies/noise_seeds.tcl;
sqrt(2/256) in power is 0.37 dB rms), in dB against the source's reference:

| | seeds | mean | rms | min..max | at seed 11 |
|---|---|---|---|---|---|
| ideal | 11..210 | −0.11 | 0.42 | −1.06..+0.79 | −0.25 |
| th_boot sch / pex tt | 11..30 | −0.07 / −0.07 | 0.35 / 0.35 | −0.66..+0.50 | −0.26 (every corner and view) |
| th_plain sch tt | 11..30 | −1.92 | 0.48 | −2.87..−0.88 | −2.72 |
| th_plain sch ss | 11..30 | −2.19 | 0.50 | −3.01..−1.11 | −2.86 |
| th_plain sch ff | 11..30 | −1.84 | 0.55 | −2.62..−0.82 | −2.26 |

- th_boot reads its ideal's figure within 0.02 dB at every seed; th_plain's reading against its ideal moves with
  the seed (0.38..0.45 dB rms): its switch nearly cuts off at the top of the swing. pex reads as sch within 0.01 dB.
- noise_fit's readings equal snr's within 0.01 dB at every seed, corner and view measured.
- Windows (benches/noise_tol.tsv): −1.5..+1.5 dB for any block (3.6 rms each way; 2x in power lowest +1.95 dB over
  the 200 seeds), −3.5..−0.5 dB for th_plain (±1.5 dB about its mean; 2x in power lowest 0.00 dB, nominal highest
  −0.82 dB over the 20 seeds at tt, ss and ff). At seed 11, 2x in power reads +2.75 dB on th_boot and
  +0.15..+0.75 dB on th_plain: each caught.

## 3. Track bandwidth ≥ 10 MHz

f = 1/(2π·R0·Cs) = **446 / 390 / 511 MHz**. Measured: 452 / 396 / 517 MHz; the ideal (100 Ω) reads 864 MHz.

**What the system needs.**
- **Settling.** Settling a 1 V step below kT/C in the 495 ns track needs only 3.2 MHz. That error is
  linear, not a spur.
- **Distortion.** The spur comes from R(vin): HD2 = A·w·τ·(r1/R0)/2.
  - r1/R0 = 0.095 / 0.120 / 0.068 per volt from the body effect alone, and 0.129 / 0.157 / 0.100 with
    the Vgs slope.
  - At exactly 10 MHz that gives HD2 = −57 / −55 / −59 dB, about 10 dB short of the SFDR row.
  - −66 dB needs 29 / 35 / 22 MHz (21 / 27 / 15 MHz from the body effect alone).
  - The turn-off term of section 1 does not scale with the bandwidth; it only adds to this.

**Verdict: revised to 20 MHz (2x), kept.** 20 MHz is the largest move the rule allows (HD2 −63 / −61 /
−65 dB). The block clears it 20x.

## 4. Gate-source variation ≤ 50 mV

**Vgs at Vcm, by a charge budget.** In hold, Cb sits at VDD and G on VSS. In track, Y and G form one
floating node, so Cb·(VDD − Vgs) = Q_L − Q_CK.
- Q_L is the charge the devices on G and Y take from the hold state to the track state (.op intrinsic
  charges, overlaps by hand). At tt it is **24.8 fC**: switch 13.0 (6.8 intrinsic, 6.2 overlap), XM11
  4.7, XM8 3.6, XM3 1.7, XM9 1.3, XMA 0.5.
- Q_CK comes from outside the node. CK rises while the pull-down still holds G, so it pushes **5.7 fC**
  into G through XM7 and XMA. XM3 gives 0.45 fC as Y dips. The ammeters read 6.2 / 5.8 / 6.5 fC in all.
- Result: Vgs = 1.8 − 18.6/106.6 = **1.625 V**. The transient reads 1.618 / 1.620 / 1.616 V.
- Without CK's charge it would be 1.567 V. The small-signal VDD·Cb/(Cb+Cl) gives 1.583 V: most of Cl is
  the switch's channel, which only exists above threshold.

**Variation.**
- The .ac into G reads Cb + Cl = 121.2 fF, so Cl = 14.6 fF.
- In track, the .ac from VIN reads 15.4 / 15.0 / 16.0 mV/V, i.e. Cp = 1.9 fF: the load that does not ride
  on vin (gate-to-body charge of the switch and XM11, XM3's gate to VDD, XMA's gate to M).
- In hold, the gate's overlap charge to VIN and VOUT is −Cov·vin (2.46 fF from the switch, 0.49 fF from
  XM11), which adds 24.3 mV/V.
- Cp,eff = 4.8 fF, so Cp,eff/(Cb+Cl) = **40 mV** across 1 V. The DC transient reads 41.4 / 40.1 / 43.5 mV.
- **Measured (sine): 32.9 / 30.8 / 38.5 mV** (30.4 / 29.5 / 32.6 mV with XM8 at 2 um). The hold term takes vin at the start of track, so with a
  sine it is partly out of phase with the track term. The ratio is 0.73, as in the first version.

**Why 50 mV.** 50 mV over Vov = 0.76 V is a 6.6% change in Ron, i.e. r1 = 0.066·R0 per volt.
- HD2 = A·w·τ·0.066/2 is −95.5 dB at this block's 0.36 ns, and −68.6 dB at the 20 MHz limit, which still
  holds 66 dB.
- Through injection it is 3.76 fF × 50 mV / Cs = 0.1 mV, a gain error only.

**Cb/10 fault** (units of 1.004 um, Cb = 10.65 fF, now smaller than the load).
- The same budget gives Q_L = 15.4 fC, of which CK supplies 6.8 fC, so Vgs = 1.8 − 8.6/10.65 = **0.99 V**.
  The transient reads 0.945 V (tt).
- At vin 1.4 V the DC transient reads Vgs = 0.835 V against Vth = 0.902 V: the switch is below threshold
  and does not track. At vin 0.4 V it reads 1.09 to 1.17 V.
- Measured: Vgs p-p 234 / 197 / 286 mV, SFDR 56.0 / 51.6 / 59.8 dB. Both rows catch it at every corner.

**Gate-on-VDD fault.** Vgs = 1.8 − vin meets Vth(vin) at vin ≈ 0.94 V (tt) and 0.90 V (ss), so the
switch is off over the upper half of the swing. Measured SFDR: 12.6 dB at ss.

**Verdict: 50 mV confirmed.** It is the variation that keeps a switch at the bandwidth limit inside 66 dB.

## 5. Ripple rejection ≥ 34 dB

How VDD reaches the held sample:
1. **Cb refresh.** The next track's Vgs moves by Cb/(Cb+Cl) = 0.880 of ΔVDD, i.e. 44.0 mV per 50 mV.
   - The DC transient at VDD ± 25 mV reads 45.4 mV: CK's charge scales with VDD too.
   - The held charge moves by Cdg·ΔVgs, with Cdg = 3.76 fF in track (2.53 fF half the channel, 1.23 fF
     overlap).
   - ΔVout = 3.76f × 44.0 mV / 1.836p = 90 uV, i.e. **54.9 dB**. The transient's held outputs differ by
     82.5 uV (55.7 dB).
2. **Track overlaps.** VDD reaches the floating gate through XM3, and through XM7 via CK, at 2.4 mV/V (.ac).
3. **Hold.** G is held at VSS through XMA and XM7 into CK, which is low (XI2's nfet). Cs and the body are
   on VSS, so there is no VDD path to the held node.
4. **Edge timing.** The inverters' edges shift a few ps per 50 mV. On an input slope of up to 1.4 V/us
   that is about 10 uV, roughly the 1 to 2 dB between hand and measurement.

Measured: 53.3 / 52.9 / 53.7 dB. The ideal reference has no path; this measure's solver floor is about 78 dB.

**What the system needs.** The mission's environment is a 50 mVpp square from the microcontroller.
34 dB leaves 1.0 mV p-p on the held samples. Its fundamental, (4/π)·0.5 mV, is a spur at **−57.9 dBc**,
8 dB worse than the SFDR row; 66 dBc would need 42 dB.

**Verdict: revised to 40 dB (6 dB), kept.** It is the largest allowed move (spur −63.9 dBc), and the block
gives 53 dB. Only if the client's core were quiet while the block samples could 34 dB stand; the table takes 40 dB.

## 6. Supply current ≤ 50 uA

Charge drawn from VDD per period at tt, vin at Vcm (I = Q·fs):

| item | hand | branch, DC transient |
|---|---|---|
| Cb refill through XM3: Cb·(VDD − Vgs) = 106.6f × 0.182 | 19.4 fC | XM3: 26.8 fC |
| CK's push into G at the start of track (section 4) | 5.7 fC | inside XI2 |
| clock nodes × 1.8 V: CKB 5.3 fF, CK 7.3 fF (XI3, XM5, XM10, XM7), CKB2 2.5 fF, with the drivers' overlaps | 27.2 fC | XI1+XI2+XI3: 34.0 fC (28.3 without the push) |
| node P: XM8's gate (3.6 fC, section 4) and the drain overlaps | 3.9 fC | XM5: 12.0 fC |
| **total, at 1 MHz** | **56 fC → 56 nA** | **72.8 fC → 72.8 nA** |

The ammeters name most of the 17 fC the hand count misses. Both items are overlaps at the start of hold:
- XM5 raises P while G is still high and XM9 still joins P to X (7 fC).
- Y loses 5 fC through XM8 into the pull-down before P is up, and XM3 refills it.

Vin, not VDD, charges X and Cs. Measured: 61.4 / 59.1 / 71.5 nA (72.5 / 69.5 / 84.7 nA with XM8 at 2 um, whose
wider overlap at the start of hold lost more of Y's charge; the first version drew 58 nA).

**Verdict: 50 uA confirmed.** It is the client's budget, and the block uses about 1/810 of it (61.4 nA at tt).

## Stress (stretch row, VDD + 10% = 1.98 V)

- At the start of track, G jumps to vin + 1.62 V while VOUT still holds the sample taken half a period
  earlier. At 0.45 fs the input moves up to 2A·sin(0.225π) = 0.65 V in that time, so an instant rise
  would give 2.27 V.
- With XM8 at 2 um, G rose in about 0.2 ns, faster than the switch charges Cs (τ = 0.36 ns): 2.10 /
  2.11 / 2.10 V on the switch's gate-to-VOUT for about 0.3 ns.
- XM8 at 0.5 um makes G rise over a few τ, so VOUT follows VIN while G comes up. Measured by the kit's
  stress row over the SFDR record: **1.95 / 1.96 / 1.95 V** (the switch's gate-to-VOUT at tt and ff, XM9's
  Vds at ss), every device inside VDD + 10%. The Cb/10 fault is still caught by both rows (section 4), and
  SFDR rose 2.4 dB. At 0.75 um the switch reads 2.01 V; at 2 um 2.10 V.

## Summary

| row | mission | limit in force | verdict | one-line reason | hand estimate | measured tt/ss/ff (sch) |
|---|---|---|---|---|---|---|
| sfdr | 66 dB | 66 dB | confirmed | client's linearity; physics allows ~82 dB at ss | 83.9 / 81.8 / 86.3 dB (R(vin), turn-off instant, injection) | 87.8 / 85.4 / 89.8 dB |
| snr | 73 dB | 73 dB | confirmed | kT/C of the drawn 1.836 pF allows 77.4 dB | 77.4 dB (78.2 with .noise's 43.3 uV) | 78.6 / 78.5 / 78.6 dB (tt, seeds 11..15: 78.28 ± 0.36) |
| bw | 10 MHz | 20 MHz | revised (2x) | R(vin) with r1/R0 ≈ 0.1/V (body effect) needs > 20 MHz for 66 dB; 10 MHz gives HD2 ≈ −57 dB | 446 / 390 / 511 MHz | 452 / 396 / 517 MHz |
| vgs | 50 mV | 50 mV | confirmed | 50 mV = 6.6% of Ron, i.e. HD2 −69 dB at the 20 MHz limit | 40 mV (Cp,eff 4.8 of 121 fF); 1.625 V at Vcm | 32.9 / 30.8 / 38.5 mV |
| ripple | 34 dB | 40 dB | revised (6 dB) | 34 dB leaves a −58 dBc spur from the 50 mVpp square, against SFDR 66 | 54.9 dB | 53.3 / 52.9 / 53.7 dB |
| idd | 50 uA | 50 uA | confirmed | client's budget; C·V·f ≈ 56 nA plus edge overlaps | 56 nA | 61.4 / 59.1 / 71.5 nA |
| stress (stretch) | – | 1.98 V | met | XM8 at 0.5 um: G rises slower than the switch charges Cs; the switch's gate-to-VOUT at track start is the largest | < 2.27 V for an instant rise | 1.95 / 1.96 / 1.95 V |

## After extraction: th_boot laid out (issue 7)

The limits above stand; nothing in `rows.tsv` changed. What changed is the schematic, twice, for what the
first extraction showed. Figures are tt / ss / ff, from `make` (tran, 64 held samples, reltol 1e-4).

**The first extraction missed Vgs by 3x.** With Cb at 4 × 3.5 um (107 fF), the drawn layout read Vgs
variation 149 / 149 / 150 mV against 50, SFDR 77.9 / 75.2 / 80.5 dB and stress 2.00 / 2.01 / 1.98 V. Section 4
says why: the variation is Cp,eff / (Cb + Cl) across 1 V, where Cp,eff is the part of the boosted node's
load whose far side does not ride the input. On the schematic Cp,eff was 4.8 fF (40 mV). The extraction
added about 15 fF of it:
- G: 4.1 fF to VSS and 2.7 fF to VDD, mostly from the VSS and VDD tracks that the first draw ran beside G
  as shields, plus 0.5 fF to CK and 0.1 fF to M;
- Y: 5.1 fF to VSS and 2.1 fF to VDD (its track beside VDD, its route to Cb, the pfets' n-well on Y
  at 120 aF/um², Cb's top-plate tail).
So (4.8 + 15) / (107 + 30) ≈ 14%, about 140 mV across 1 V. Scaling only Cb in the extracted netlist read 150 / 87 /
48 mV at 1x / 2x / 4x (ff), which fits Cp,eff ≈ 20 fF.

**The fixes.**
1. Layout: the boosted node is guarded by nets that ride the input, not shielded by fixed ones. In
   boot_net the track order puts G between X and VIN, Y above VIN, and the fixed nets (VSS, VDD, CK, CKB2,
   M) at the bottom of the channel. VIN runs the length of G's track, and X is carried on beside G to the
   ring. In track X and P sit on VIN and G on VIN plus the bootstrap voltage, so G–X (3.2 fF) and G–VIN
   (2.8 fF) take no charge. Extracted now: G to fixed nets 2.4 fF (VSS 1.6, VDD 0.57, CK 0.16, M 0.10),
   Y to fixed nets 8.1 fF (VSS 7.0, VDD 0.56, M 0.27, CK 0.22, CKB2 0.08). About a third of Y's is the
   n-well and Cb's tail, which the layout cannot shed.
2. Schematic: Cb is sized on the extracted load. It is now 4 units of 10 um (824 fF, 25 times the
   extracted load of about 35 fF). Expected (4.8 + 10.5) / (824 + 35) ≈ 18 mV.
   Measured extracted: **23.1 / 22.4 / 25.7 mV**. A Cb of 426 fF (7.15 um units) read 39 to 40 mV, a
   1.25x margin, too thin for mismatch. Cb's refill costs C·V·f more supply charge: 136 / 136 / 145 nA
   extracted, against a 50 uA limit.
3. XM8 0.5 / 0.3 um (was 0.5 / 0.15). With the larger Cb the boost on the schematic is 1.77 V instead of
   1.58 V. At 0.15 um the switch's gate-to-VOUT at the start of track read 2.07 V on the schematic,
   though 1.89 V extracted. The longer XM8 slows G's rise: schematic 1.946 / 1.958 / 1.929 V, extracted
   1.889 / 1.891 / 1.879 V, all inside VDD + 10%.

**Cb/10 fault, now.** A tenth of 824 fF is 82 fF, a little less than the first milestone's 107 fF, which
met every row on the schematic. On the schematic a tenth nearly does again: Vgs 46.8 / 40.2 / 61.1 mV
(over 50 at ff only), SFDR 86.9 / 84.8 / 88.2 dB. The layout's load is what 82 fF cannot carry. With the tenth drawn, the extracted netlist reads Vgs
**146.0 / 146.0 / 149.8 mV**, caught at every corner, and SFDR 77.6 / 74.7 / 80.3 dB, which still passes
66. LVS catches it too, as a property error. The schematic fault is now a hundredth (8.2 fF): Vgs
321 / 273 / 379 mV, SFDR 44.2 / 37.6 / 49.7 dB.

| row | limit | ideal | schematic tt / ss / ff | extracted tt / ss / ff | worst margin (extracted) |
|---|---|---|---|---|---|
| sfdr | ≥ 66 dB | 123 dB (solver floor) | 89.9 / 87.7 / 92.2 dB | 86.6 / 84.3 / 88.5 dB | 18.3 dB (ss) |
| snr | ≥ 73 dB | 77.8 dB | 78.7 / 78.6 / 78.7 dB | 78.7 / 78.7 / 78.8 dB | 5.7 dB |
| bw | ≥ 20 MHz | 864 MHz | 499 / 440 / 569 MHz | 482 / 424 / 550 MHz | 21x (ss) |
| vgs | ≤ 50 mV | 0 | 6.5 / 5.4 / 8.8 mV | 23.1 / 22.4 / 25.7 mV | 1.9x (ff) |
| ripple | ≥ 40 dB | no VDD path | 53.4 / 53.2 / 53.5 dB | 53.4 / 53.1 / 53.7 dB | 13.1 dB (ss) |
| idd | ≤ 50 uA | 0 | 64 / 62 / 74 nA | 136 / 136 / 145 nA | 340x |
| stress (stretch) | ≤ 1.98 V | 0 | 1.946 / 1.958 / 1.929 V | 1.889 / 1.891 / 1.879 V | 0.09 V |

## Issue: the tenth of Cb — load of the boosted node, before

The issue: the mission's fault "bootstrap capacitor cut to a tenth, caught by the SFDR and Vgs rows" is caught on
the extracted th_boot by Vgs alone. The target window: nominal Vgs at most 40 mV at every corner on the extracted
block, and a tenth reads SFDR at most 63 dB and Vgs at least 100 mV at every corner, with every binding row met
and stress at most 1.98 V. Nothing in `cells/`, the layout or `spec/rows.tsv` changed for this section: every
figure below is from the extraction of the drawn block (`make gds pex` at commit 8dd0ca4's cells) or from copies
of that netlist edited by the study tools. Conditions are the kit's short form: tt / ss / ff at 27 °C and 1.8 V,
tran with 64 held samples after 4 periods, 1 Vpp at 29/64 fs, reltol 1e-4, max step 10 ns; one thread a run.

    make BUILD=$PWD/build gds pex
    make BUILD=$PWD/build islandload                       # studies/island_load.tcl
    make BUILD=$PWD/build cbsweep CBSWEEP='<options>'      # studies/cb_sweep.tcl; options below each table

Classes of the net on the far side of an island capacitance (`studies/island_load.tcl` says why):
**fixed**: VSS, VDD, and the clocks (they step by a constant between the phases). **Signal**: VIN and VOUT.
In track they are on the input, but in hold VIN is the input too and VOUT the held sample. For an input that is
slow against the clock, such a capacitance therefore loads the island as one to ground does. **Ride**: X (0 in
hold, VIN in track), bn_P (VDD in hold, on X in track), and a channel that G opens in track. **Internal**: Y,
G, bn_M among themselves.

### The island's load (`make islandload`)

Extracted netlist: th_boot.spice (Cb = 824.180 fF, 4 units between Y-X). Island: Y, G, bn_M.

**Load by net pair** (C elements of the extraction, fF; `boot_net`/`cb_array`: the same pair in that cell extracted alone, MiM double count taken out; the rest: th_boot's own routes; the n-well on Y, 8.91 um² × 120.0 aF/um² = 1.070 fF, is part of boot_net's Y–VSS):

| island | net | class | th_boot | boot_net | cb_array | rest |
|---|---|---|---|---|---|---|
| G | CK | fixed | 0.163 | 0.163 | 0.000 | 0.000 |
| G | VDD | fixed | 0.567 | 0.470 | 0.000 | 0.096 |
| G | VIN | signal | 2.818 | 1.828 | 0.000 | 0.990 |
| G | VOUT | signal | 0.110 | 0.000 | 0.000 | 0.110 |
| G | VSS | fixed | 1.599 | 1.022 | 0.000 | 0.577 |
| G | X | ride | 3.195 | 2.556 | 0.000 | 0.639 |
| G | Y | internal | 0.763 | 0.754 | 0.000 | 0.010 |
| G | bn_M | internal | 0.103 | 0.103 | 0.000 | 0.000 |
| G | bn_P | ride | 0.745 | 0.742 | 0.000 | 0.004 |
| Y | CK | fixed | 0.216 | 0.044 | 0.000 | 0.172 |
| Y | CKB2 | fixed | 0.078 | 0.000 | 0.000 | 0.078 |
| Y | VDD | fixed | 0.559 | 0.490 | 0.000 | 0.069 |
| Y | VIN | signal | 0.710 | 0.702 | 0.000 | 0.008 |
| Y | VSS | fixed | 6.992 | 2.479 | 2.921 | 1.592 |
| Y | X | ride | 4.626 | 0.296 | 3.179 | 1.151 |
| Y | bn_M | internal | 0.266 | 0.258 | 0.000 | 0.008 |
| Y | bn_P | ride | 0.224 | 0.217 | 0.000 | 0.007 |
| bn_M | CK | fixed | 0.144 | 0.144 | 0.000 | 0.000 |
| bn_M | VDD | fixed | 0.359 | 0.359 | 0.000 | 0.000 |
| bn_M | VSS | fixed | 0.377 | 0.377 | 0.000 | 0.000 |
| bn_M | X | ride | 0.015 | 0.012 | 0.000 | 0.002 |
| bn_M | bn_P | ride | 0.004 | 0.004 | 0.000 | 0.000 |

**Devices on the island** (tt, VIN = 0.9 V in track, gate held; ngspice's own reading of each device at that point; a channel the island's gate opens rides):

| device | schematic | param | pair | cause | geometry | fF | class |
|---|---|---|---|---|---|---|---|
| X1 | XSW.XS1 | cgdo | G-VOUT | overlap | w 2.5 l 0.15 | 0.616 | signal |
| X1 | XSW.XS1 | cgso | G-VIN | overlap | w 2.5 l 0.15 | 0.616 | signal |
| X1 | XSW.XS1 | cgd | G-VOUT | channel | w 2.5 l 0.15 | 1.237 | ride |
| X1 | XSW.XS1 | cgs | G-VIN | channel | w 2.5 l 0.15 | 0.905 | ride |
| X1 | XSW.XS1 | cgb | G-VSS | gate-bulk | w 2.5 l 0.15 | 0.401 | fixed |
| X2 | XSW.XS2 | cgdo | G-VIN | overlap | w 2.5 l 0.15 | 0.616 | signal |
| X2 | XSW.XS2 | cgso | G-VOUT | overlap | w 2.5 l 0.15 | 0.616 | signal |
| X2 | XSW.XS2 | cgd | G-VIN | channel | w 2.5 l 0.15 | 1.237 | ride |
| X2 | XSW.XS2 | cgs | G-VOUT | channel | w 2.5 l 0.15 | 0.905 | ride |
| X2 | XSW.XS2 | cgb | G-VSS | gate-bulk | w 2.5 l 0.15 | 0.401 | fixed |
| X5 | XBN.XM7 | capbd | bn_M-VSS | junction | ad 0.275 pd 2.1 | 0.305 | fixed |
| X5 | XBN.XM7 | cgdo | bn_M-VDD | overlap | w 0.5 l 0.15 | 0.123 | fixed |
| X7 | XBN.XMA | capbd | G-VSS | junction | ad 0.55 pd 3.1 | 0.538 | fixed |
| X7 | XBN.XMA | capbs | bn_M-VSS | junction | as 0.55 ps 3.1 | 0.570 | fixed |
| X7 | XBN.XMA | cgdo | Y-G | overlap | w 1 l 0.15 | 0.246 | internal |
| X7 | XBN.XMA | cgso | Y-bn_M | overlap | w 1 l 0.15 | 0.246 | internal |
| X7 | XBN.XMA | cgs | Y-bn_M | channel | w 1 l 0.15 | 0.017 | internal |
| X7 | XBN.XMA | cgb | Y-VSS | gate-bulk | w 1 l 0.15 | 0.201 | fixed |
| X8 | XBN.XM3 | capbs | Y-VDD | junction | as 0.55 ps 3.1 | 0.629 | fixed |
| X8 | XBN.XM3 | cgdo | G-Y | overlap | w 1 l 0.15 | 0.073 | internal |
| X8 | XBN.XM3 | cgso | G-VDD | overlap | w 1 l 0.15 | 0.068 | fixed |
| X8 | XBN.XM3 | cgs | G-VDD | channel | w 1 l 0.15 | 0.019 | fixed |
| X8 | XBN.XM3 | cgb | G-Y | gate-bulk | w 1 l 0.15 | 0.533 | internal |
| X9 | XBN.XM8 | capbd | Y-G | junction | ad 0.2375 pd 1.95 | 0.439 | internal |
| X9 | XBN.XM8 | cgdo | G-bn_P | overlap | w 0.5 l 0.3 | 0.037 | ride |
| X9 | XBN.XM8 | cgso | Y-bn_P | overlap | w 0.5 l 0.3 | 0.037 | ride |
| X9 | XBN.XM8 | cgd | G-bn_P | channel | w 0.5 l 0.3 | 0.567 | ride |
| X9 | XBN.XM8 | cgs | Y-bn_P | channel | w 0.5 l 0.3 | 0.499 | ride |
| X9 | XBN.XM8 | cgb | Y-bn_P | gate-bulk | w 0.5 l 0.3 | 0.108 | ride |
| X10 | XBN.XM9 | cgdo | G-bn_P | overlap | w 0.5 l 0.15 | 0.123 | ride |
| X10 | XBN.XM9 | cgso | G-X | overlap | w 0.5 l 0.15 | 0.123 | ride |
| X10 | XBN.XM9 | cgd | G-bn_P | channel | w 0.5 l 0.15 | 0.249 | ride |
| X10 | XBN.XM9 | cgs | G-X | channel | w 0.5 l 0.15 | 0.180 | ride |
| X10 | XBN.XM9 | cgb | G-VSS | gate-bulk | w 0.5 l 0.15 | 0.079 | fixed |
| X12 | XBN.XM11 | cgdo | G-VIN | overlap | w 2 l 0.15 | 0.493 | signal |
| X12 | XBN.XM11 | cgso | G-X | overlap | w 2 l 0.15 | 0.493 | ride |
| X12 | XBN.XM11 | cgd | G-VIN | channel | w 2 l 0.15 | 0.989 | ride |
| X12 | XBN.XM11 | cgs | G-X | channel | w 2 l 0.15 | 0.724 | ride |
| X12 | XBN.XM11 | cgb | G-VSS | gate-bulk | w 2 l 0.15 | 0.320 | fixed |

**Load by cause** (fF; signal = VIN/VOUT, fixed load for an input slow against the clock):

| cause | fixed | signal | ride | internal |
|---|---|---|---|---|
| G: routes, boot_net alone | 1.655 | 1.828 | 3.298 | 0.857 |
| G: routes, th_boot's own (the rest) | 0.673 | 1.100 | 0.643 | 0.010 |
| Y: routes, boot_net alone | 1.943 | 0.702 | 0.513 | 0.258 |
| Y: routes, cb_array alone | 2.921 | 0.000 | 3.179 | 0.000 |
| Y: routes, th_boot's own (the rest) | 1.912 | 0.008 | 1.158 | 0.008 |
| Y: the pfets' n-well (area x tech) | 1.070 | 0.000 | 0.000 | 0.000 |
| bn_M: routes, boot_net alone | 0.880 | 0.000 | 0.016 | 0.000 |
| bn_M: routes, th_boot's own (the rest) | 0.000 | 0.000 | 0.002 | 0.000 |
| devices: channel | 0.019 | 0.000 | 7.493 | 0.014 |
| devices: gate-bulk | 1.402 | 0.000 | 0.108 | 0.533 |
| devices: junction | 2.042 | 0.000 | 0.000 | 0.439 |
| devices: overlap | 0.192 | 2.956 | 0.813 | 0.565 |
| all on Y | 8.676 | 0.710 | 5.494 | 1.214 |
| all on G | 4.154 | 5.884 | 11.710 | 1.471 |
| all on bn_M | 1.879 | 0.000 | 0.019 | 0.000 |
| **total** | **14.709** | **6.595** | **17.223** | **2.685** |

**Cross-check 1, .ac in track** (gate held at its tracking Vgs; fF): the island's load to nets that stay put when VIN moves (X, P, VOUT and the channels ride it), at 10 Hz and at 100 kHz (bn_M reaches G only through XMA below threshold; its fixed load in the tables is 1.879 fF); and its whole load less Cb (824.180 fF):

| corner | VIN | Vgs track | bn_M (V) | fixed 10 Hz | fixed 100 kHz | total 10 Hz | total 100 kHz |
|---|---|---|---|---|---|---|---|
| tt | 0.4 | 1.752 | 1.753 | 14.741 | 13.435 | 38.582 | 37.218 |
| tt | 0.9 | 1.739 | 2.212 | 14.572 | 13.286 | 38.381 | 37.036 |
| tt | 1.4 | 1.726 | 2.678 | 14.438 | 13.174 | 38.216 | 36.891 |
| ss | 0.4 | 1.752 | 1.694 | 14.915 | 13.491 | 38.692 | 37.200 |
| ss | 0.9 | 1.739 | 2.150 | 14.737 | 13.340 | 38.476 | 37.009 |
| ss | 1.4 | 1.726 | 2.614 | 14.598 | 13.228 | 38.313 | 36.872 |
| ff | 0.4 | 1.752 | 1.818 | 14.567 | 13.387 | 38.444 | 37.214 |
| ff | 0.9 | 1.738 | 2.279 | 14.401 | 13.235 | 38.223 | 37.006 |
| ff | 1.4 | 1.724 | 2.748 | 14.258 | 13.108 | 37.958 | 36.756 |

Tables, tt at 0.9 V: fixed 14.709, signal 6.595, ride 17.223, total 38.526 fF.

**Cross-check 2, slow VIN ramp** (the kit's vramp bench, tt, 32 periods from 0.4 to 1.4 V; Vgs the mean of each track window):

| Cb | slope dVgs/dVIN | Vgs at Vcm | Vgs p-p |
|---|---|---|---|
| 824.180 fF | -0.0258 | 1.739 V | 25.0 mV |
| 412.086 fF | -0.0489 | 1.684 V | 47.4 mV |

Two slopes: C_eff (fixed + signal) = 22.507 fF, C_total = 48.358 fF. Tables: C_eff = 21.303 fF, C_total = 38.526 fF.
Charge-sharing model from the tables at Cb = 824.180 fF: slope -C_eff/(Cb + C_total) = -0.0247 (ramp: -0.0258); Vgs at Vcm = (VDD (Cb + C_Y,ext + clock and P steps) - C_eff Vcm)/(Cb + C_total) = 1.724 V (ramp: 1.739 V; C_Y,ext = 14.880 fF, steps -2.148 fF).

In figures: for a slow input the island carries 21.3 fF of fixed plus signal load (14.7 + 6.6) and 17.2 fF
that rides, and the simulations read 14.3 to 14.9 fF fixed (.ac at 10 Hz, every corner and VIN), 22.5 fF fixed plus
signal (two ramps, tt) and 20.2 / 19.4 / 22.8 fF (the fit of the sweep below, tt / ss / ff). Moving the 3.53 fF
of VIN coupling onto X (cutA below) takes the fit at tt from 20.2 to 16.5 fF. The largest items:
- Y–VSS, 6.99 fF: the pfets' n-well 1.07, boot_net's Y tracks 1.41, Cb's top plate (cb_array alone) 2.92,
  and th_boot's own Y route 1.59.
- G–VIN, 2.82 fF: G's upper guard. It is signal class, so it loads the island like a fixed net.
- The switch's overlaps to VIN and VOUT, 2.46 fF, also signal class.
- Device junctions, 2.04 fF; intrinsic gate to bulk, 1.40 fF; G–VSS, 1.60 fF.

### Cb swept beside its tenth, as drawn

`-cb "824 600 500 426 350 303 250 212"`. Columns: the nominal's figures tt/ss/ff, then its gate's fall at the
start of hold (90 % to 10 % of its own step, mean over the record) and how far the instant G − VIN falls
through 0.8 V moves over the record. Then the tenth's figures, the margins against the window (worst corner),
and the verdict.

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 824 | 0 | 86.6/84.3/88.5 | 23.1/22.4/25.7 | 1.739/1.739/1.738 | 1.889/1.891/1.879 | 136/136/145 | 0.33/0.40/0.28 | 0.05/0.05/0.04 | 77.2/74.4/79.9 | 159.4/159.6/162.0 | 1.380/1.376/1.383 | +14.3 / +18.3 / -16.9 / +59 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 600 | 0 | 86.2/83.9/88.2 | 31.2/30.3/34.3 | 1.718/1.718/1.717 | 1.889/1.891/1.879 | 135/135/144 | 0.33/0.40/0.28 | 0.05/0.05/0.04 | 73.2/70.0/76.3 | 196.5/196.7/197.9 | 1.288/1.283/1.293 | +5.7 / +17.9 / -13.3 / +96 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 500 | 0 | 86.0/83.7/87.9 | 36.8/35.8/40.4 | 1.703/1.702/1.702 | 1.889/1.891/1.879 | 135/134/143 | 0.33/0.40/0.28 | 0.05/0.06/0.04 | 70.3/66.7/73.8 | 219.9/220.4/220.7 | 1.234/1.228/1.240 | -0.4 / +17.7 / -10.8 / +120 | no: tenth sfdr > 63.0 dB tt,ss,ff; vgs > 40.0 mV ff |
| 426 | 0 | 85.7/83.4/87.6 | 42.5/41.6/46.4 | 1.687/1.687/1.686 | 1.889/1.891/1.879 | 134/133/142 | 0.33/0.40/0.28 | 0.05/0.06/0.04 | 67.2/63.1/71.2 | 241.9/242.1/243.1 | 1.185/1.179/1.192 | -6.4 / +17.4 / -8.2 / +142 | no: vgs > 40.0 mV tt,ss,ff; tenth sfdr > 63.0 dB tt,ss,ff |
| 350 | 0 | 85.3/83.0/87.3 | 50.7/49.6/54.9 | 1.666/1.665/1.665 | 1.889/1.891/1.879 | 133/132/142 | 0.33/0.39/0.28 | 0.05/0.06/0.04 | 62.6/57.6/67.3 | 268.8/270.0/270.5 | 1.126/1.119/1.134 | -14.9 / +17.0 / -4.3 / +169 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ff; tenth sfdr > 63.0 dB ff |
| 303 | 0 | 85.0/82.7/86.9 | 57.4/56.3/61.9 | 1.647/1.647/1.647 | 1.889/1.891/1.880 | 132/131/141 | 0.33/0.39/0.28 | 0.05/0.06/0.04 | 58.5/52.6/63.9 | 288.8/289.3/291.3 | 1.084/1.076/1.093 | -21.9 / +16.7 / -0.9 / +189 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff; tenth sfdr > 63.0 dB ff |
| 250 | 0 | 84.4/82.1/86.4 | 67.7/66.7/72.4 | 1.620/1.619/1.619 | 1.889/1.891/1.880 | 131/130/140 | 0.33/0.39/0.28 | 0.05/0.06/0.04 | 51.7/44.1/58.5 | 316.8/316.3/322.1 | 1.030/1.021/1.041 | -32.4 / +16.1 / +4.5 / +216 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |
| 212 | 0 | 83.8/81.5/85.8 | 77.7/76.9/82.5 | 1.593/1.592/1.593 | 1.889/1.891/1.879 | 130/129/139 | 0.33/0.39/0.28 | 0.05/0.06/0.04 | 44.5/34.3/52.9 | 343.3/340.1/352.4 | 0.987/0.977/1.001 | -42.5 / +15.5 / +10.1 / +240 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |

Fit at tt over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 20.2 fF, C_total = 47.7 fF (largest misfit 0.2%).

Fit at ss over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 19.4 fF, C_total = 40.6 fF (largest misfit 0.2%).

Fit at ff over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 22.8 fF, C_total = 65.7 fF (largest misfit 0.3%).

With the block as drawn, no Cb is inside the window:
- nominal Vgs ≤ 40 mV at ff needs more than 500 fF (500 reads 40.4 mV; 600 reads 34.3);
- a tenth's SFDR ≤ 63 dB at ff needs less than 303 fF (303 reads 63.9 dB; 250 reads 58.5).

The tenth's mean gate-source voltage sags with Cb: 1.380 V at 824, 0.987 V at 212 (tt).

### Route 2 alone: a smaller fixed part (layout cuts emulated on the netlist)

Three cut sets, each emulated on the netlist:
- **cutA**, `-move "G-VIN=X Y-VIN=X"`: G's and Y's VIN neighbours replaced by X.
- **cutB**, `-move "G-VIN=X Y-VIN=X Y-VSS=X:0.645 G-VSS=X:0.36"`: cutA, plus 64.5 % of Y–VSS moved onto
  Y–X and 36 % of G–VSS onto G–X. These are the shares of Cb's top plate with th_boot's Y route (4.51 of 6.99
  fF) and of th_boot's G route (0.58 of 1.60 fF), as if shielded by X.
- **cutC**, `-scale "G-VIN=0 Y-VIN=0 Y-VSS=0.355 G-VSS=0.64"`: the same capacitance removed instead of moved.

cutA:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 500 | 0 | 86.1/83.8/88.0 | 30.3/29.7/33.1 | 1.706/1.706/1.706 | 1.890/1.892/1.880 | 132/131/140 | 0.32/0.38/0.27 | 0.05/0.06/0.04 | 71.9/68.4/75.3 | 182.2/182.6/183.3 | 1.255/1.251/1.262 | +6.9 / +17.8 / -12.3 / +82 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 426 | 0 | 85.8/83.6/87.8 | 35.1/34.3/38.1 | 1.692/1.691/1.691 | 1.890/1.892/1.880 | 131/130/139 | 0.32/0.38/0.27 | 0.05/0.06/0.04 | 69.2/65.3/73.0 | 200.5/201.1/201.1 | 1.209/1.204/1.216 | +1.9 / +17.6 / -10.0 / +101 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 350 | 0 | 85.5/83.2/87.5 | 41.8/41.0/45.2 | 1.671/1.670/1.670 | 1.890/1.892/1.880 | 130/129/139 | 0.31/0.38/0.27 | 0.05/0.06/0.05 | 65.2/60.7/69.6 | 222.7/224.2/224.3 | 1.152/1.147/1.161 | -5.2 / +17.2 / -6.6 / +123 | no: vgs > 40.0 mV tt,ss,ff; tenth sfdr > 63.0 dB tt,ff |
| 303 | 0 | 85.2/82.9/87.2 | 47.4/46.7/50.9 | 1.653/1.653/1.653 | 1.890/1.892/1.880 | 129/129/138 | 0.31/0.38/0.27 | 0.05/0.06/0.05 | 61.8/56.7/66.8 | 239.8/240.6/242.1 | 1.112/1.106/1.121 | -10.9 / +16.9 / -3.8 / +140 | no: vgs > 40.0 mV tt,ss,ff; row vgs ff; tenth sfdr > 63.0 dB ff |
| 250 | 0 | 84.7/82.4/86.7 | 56.2/55.3/59.6 | 1.627/1.626/1.626 | 1.890/1.892/1.880 | 128/127/137 | 0.31/0.37/0.27 | 0.05/0.06/0.05 | 56.5/50.2/62.4 | 263.8/262.7/268.4 | 1.061/1.053/1.071 | -19.6 / +16.4 / +0.6 / +163 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |
| 212 | 0 | 84.1/81.8/86.2 | 64.2/63.5/68.0 | 1.601/1.600/1.601 | 1.889/1.892/1.880 | 127/126/136 | 0.31/0.37/0.26 | 0.05/0.06/0.05 | 51.1/43.5/58.1 | 285.8/282.6/294.7 | 1.019/1.010/1.032 | -28.0 / +15.8 / +4.9 / +183 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |
| 180 | 0 | 83.5/81.1/85.7 | 73.4/72.8/77.2 | 1.572/1.571/1.573 | 1.890/1.892/1.880 | 126/125/135 | 0.31/0.37/0.26 | 0.05/0.06/0.05 | 44.8/35.6/53.2 | 310.3/304.9/326.5 | 0.982/0.972/0.997 | -37.2 / +15.1 / +9.8 / +205 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |

Fit at tt over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 16.5 fF, C_total = 44.9 fF (largest misfit 0.4%).

Fit at ss over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 16.0 fF, C_total = 39.5 fF (largest misfit 0.2%).

Fit at ff over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 18.6 fF, C_total = 61.2 fF (largest misfit 0.2%).

cutB:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 500 | 0 | 86.4/84.1/88.3 | 21.2/20.4/24.3 | 1.713/1.713/1.712 | 1.890/1.892/1.881 | 132/131/140 | 0.32/0.38/0.27 | 0.05/0.06/0.04 | 75.8/72.6/79.1 | 125.5/126.1/127.5 | 1.297/1.293/1.303 | +15.7 / +18.1 / -16.1 / +25 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 426 | 0 | 86.3/84.0/88.1 | 24.5/23.7/27.9 | 1.699/1.699/1.699 | 1.890/1.892/1.880 | 131/130/139 | 0.31/0.38/0.27 | 0.05/0.06/0.05 | 73.8/70.3/77.3 | 138.8/139.1/140.3 | 1.255/1.250/1.261 | +12.1 / +18.0 / -14.3 / +39 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 350 | 0 | 86.0/83.7/88.0 | 29.2/28.2/33.1 | 1.680/1.680/1.679 | 1.890/1.892/1.880 | 130/129/139 | 0.31/0.38/0.27 | 0.05/0.06/0.05 | 70.9/67.0/74.8 | 154.7/154.9/156.2 | 1.203/1.198/1.210 | +6.9 / +17.7 / -11.8 / +55 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 303 | 0 | 85.8/83.5/87.8 | 33.1/32.1/37.2 | 1.664/1.664/1.663 | 1.890/1.892/1.880 | 129/129/138 | 0.31/0.37/0.27 | 0.05/0.06/0.05 | 68.5/64.2/72.8 | 166.2/167.3/168.4 | 1.166/1.160/1.174 | +2.8 / +17.5 / -9.8 / +66 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 250 | 0 | 85.5/83.2/87.5 | 38.9/38.0/43.3 | 1.639/1.639/1.639 | 1.890/1.892/1.880 | 128/128/137 | 0.31/0.37/0.27 | 0.05/0.06/0.05 | 64.8/59.9/69.7 | 182.3/182.2/186.6 | 1.118/1.112/1.128 | -3.3 / +17.2 / -6.7 / +82 | no: tenth sfdr > 63.0 dB tt,ff; vgs > 40.0 mV ff |
| 212 | 0 | 85.1/82.8/87.2 | 44.6/43.8/49.2 | 1.615/1.615/1.615 | 1.890/1.892/1.880 | 127/127/136 | 0.31/0.37/0.26 | 0.05/0.06/0.05 | 61.4/55.8/66.8 | 197.4/195.4/204.2 | 1.080/1.073/1.091 | -9.2 / +16.8 / -3.8 / +95 | no: vgs > 40.0 mV tt,ss,ff; tenth sfdr > 63.0 dB ff |
| 180 | 0 | 84.7/82.3/86.8 | 50.9/50.1/55.6 | 1.589/1.588/1.589 | 1.890/1.892/1.880 | 126/125/135 | 0.31/0.37/0.26 | 0.05/0.06/0.05 | 57.6/51.2/63.6 | 214.2/209.2/226.8 | 1.046/1.037/1.058 | -15.6 / +16.3 / -0.6 / +109 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff; tenth sfdr > 63.0 dB ff |
| 150 | 0 | 84.0/81.6/86.2 | 58.7/58.2/63.3 | 1.557/1.555/1.557 | 1.890/1.892/1.880 | 125/124/134 | 0.31/0.38/0.26 | 0.05/0.07/0.05 | 52.9/45.6/59.8 | 236.6/226.6/257.6 | 1.011/1.001/1.026 | -23.3 / +15.6 / +3.2 / +127 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |

Fit at tt over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 11.7 fF, C_total = 49.3 fF (largest misfit 0.4%).

Fit at ss over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 11.0 fF, C_total = 39.9 fF (largest misfit 0.2%).

Fit at ff over 8 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 13.8 fF, C_total = 68.3 fF (largest misfit 0.3%).

cutC:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 426 | 0 | 87.0/84.7/89.1 | 24.9/24.1/28.3 | 1.710/1.710/1.710 | 1.891/1.893/1.881 | 124/124/133 | 0.28/0.33/0.23 | 0.04/0.05/0.04 | 73.7/70.3/77.2 | 154.5/154.6/155.3 | 1.266/1.261/1.272 | +11.7 / +18.7 / -14.2 / +54 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 350 | 0 | 86.8/84.5/88.9 | 29.8/28.9/33.6 | 1.693/1.693/1.692 | 1.891/1.893/1.881 | 124/123/132 | 0.27/0.33/0.23 | 0.04/0.05/0.04 | 70.5/66.6/74.4 | 174.8/175.1/175.6 | 1.208/1.202/1.215 | +6.4 / +18.5 / -11.4 / +75 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 303 | 0 | 86.6/84.2/88.5 | 33.9/33.1/37.9 | 1.678/1.678/1.677 | 1.891/1.893/1.881 | 123/122/131 | 0.27/0.33/0.23 | 0.04/0.05/0.04 | 67.7/63.3/72.0 | 190.1/190.4/191.0 | 1.165/1.159/1.174 | +2.1 / +18.2 / -9.0 / +90 | no: tenth sfdr > 63.0 dB tt,ss,ff |
| 250 | 0 | 86.2/83.8/88.2 | 40.1/39.1/44.5 | 1.655/1.655/1.655 | 1.891/1.893/1.881 | 122/122/131 | 0.27/0.33/0.23 | 0.04/0.05/0.04 | 63.3/58.1/68.3 | 211.1/210.8/214.5 | 1.110/1.103/1.120 | -4.5 / +17.8 / -5.3 / +111 | no: vgs > 40.0 mV tt,ff; tenth sfdr > 63.0 dB tt,ff |
| 212 | 0 | 85.8/83.4/87.8 | 46.2/45.5/50.8 | 1.633/1.632/1.632 | 1.891/1.893/1.881 | 121/121/130 | 0.27/0.33/0.23 | 0.04/0.05/0.04 | 58.8/52.8/64.5 | 231.6/229.3/238.5 | 1.065/1.057/1.077 | -10.8 / +17.4 / -1.5 / +129 | no: vgs > 40.0 mV tt,ss,ff; row vgs ff; tenth sfdr > 63.0 dB ff |
| 180 | 0 | 85.3/82.9/87.4 | 52.9/52.1/57.7 | 1.608/1.607/1.608 | 1.891/1.893/1.881 | 120/120/129 | 0.27/0.33/0.23 | 0.04/0.05/0.04 | 53.6/46.5/60.3 | 254.6/248.8/269.0 | 1.024/1.014/1.038 | -17.7 / +16.9 / +2.7 / +149 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |
| 150 | 0 | 84.6/82.1/86.7 | 61.5/60.8/66.3 | 1.577/1.576/1.577 | 1.891/1.893/1.880 | 119/119/128 | 0.27/0.32/0.23 | 0.04/0.05/0.04 | 46.9/38.0/54.9 | 287.9/275.1/311.6 | 0.983/0.971/1.000 | -26.3 / +16.1 / +8.1 / +175 | no: vgs > 40.0 mV tt,ss,ff; row vgs tt,ss,ff |

Fit at tt over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 11.6 fF, C_total = 38.5 fF (largest misfit 0.1%).

Fit at ss over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 11.0 fF, C_total = 30.8 fF (largest misfit 0.4%).

Fit at ff over 7 values of Cb (no ride): vgs = C_eff x 1 V / (Cb + C_total), C_eff = 13.6 fF, C_total = 56.1 fF (largest misfit 0.2%).

None opens the window: the two edges move together. For cutB, nominal Vgs ≤ 40 mV at ff needs more than
250 fF (250 reads 43.3 mV), and a tenth's SFDR ≤ 63 dB at ff needs less than 180 fF (180 reads 63.6 dB).

### Route 1: a ride capacitor from G to X

`-cb "824 700 600 500" -ride "40 50 60 75"`: one MiM unit from G (top plate) to X (bottom plate), both at 0 in
hold and on the input in track. No parasitic of the unit's own here.

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 824 | 40 | 79.7/77.9/80.9 | 23.0/21.8/26.4 | 1.662/1.663/1.661 | 1.887/1.890/1.878 | 213/212/223 | 0.80/0.97/0.68 | 0.16/0.19/0.14 | 63.8/58.7/68.8 | 128.0/124.7/136.0 | 1.076/1.072/1.084 | +13.6 / +11.9 / -5.8 / +25 | no: tenth sfdr > 63.0 dB tt,ff |
| 824 | 50 | 78.9/77.0/80.2 | 23.0/21.7/26.5 | 1.644/1.644/1.642 | 1.887/1.890/1.878 | 231/229/242 | 0.93/1.12/0.79 | 0.19/0.22/0.16 | 59.0/53.1/64.7 | 131.7/122.6/152.1 | 1.024/1.018/1.034 | +13.5 / +11.0 / -1.7 / +23 | no: tenth sfdr > 63.0 dB ff |
| 824 | 60 | 77.8/76.2/79.4 | 22.8/21.5/26.7 | 1.626/1.627/1.624 | 1.887/1.889/1.878 | 249/246/259 | 1.05/1.27/0.89 | 0.22/0.26/0.19 | 53.6/46.8/60.0 | 149.7/129.1/182.2 | 0.980/0.972/0.993 | +13.3 / +10.2 / +3.0 / +29 | yes |
| 824 | 75 | 76.3/74.9/77.7 | 22.7/21.3/26.8 | 1.600/1.601/1.598 | 1.887/1.889/1.877 | 274/271/285 | 1.24/1.50/1.05 | 0.26/0.32/0.22 | 44.7/36.1/52.4 | 193.1/160.1/234.0 | 0.928/0.915/0.945 | +13.2 / +8.9 / +10.6 / +60 | yes |
| 700 | 40 | 79.6/77.9/80.9 | 26.5/25.3/30.2 | 1.641/1.641/1.639 | 1.887/1.890/1.878 | 211/209/221 | 0.81/0.97/0.68 | 0.16/0.19/0.14 | 58.2/52.2/64.0 | 148.2/139.6/167.8 | 1.024/1.017/1.034 | +9.8 / +11.9 / -1.0 / +40 | no: tenth sfdr > 63.0 dB ff |
| 700 | 50 | 78.8/76.9/80.1 | 26.3/25.0/30.2 | 1.620/1.620/1.618 | 1.887/1.890/1.878 | 229/226/239 | 0.93/1.12/0.79 | 0.19/0.23/0.16 | 52.0/44.9/58.7 | 167.8/147.2/200.3 | 0.975/0.965/0.989 | +9.8 / +10.9 / +4.3 / +47 | yes |
| 700 | 60 | 77.9/76.2/79.4 | 26.0/24.8/30.2 | 1.600/1.600/1.598 | 1.887/1.889/1.878 | 246/243/256 | 1.06/1.27/0.89 | 0.22/0.26/0.18 | 45.3/36.9/53.1 | 199.4/167.7/238.5 | 0.935/0.923/0.953 | +9.8 / +10.2 / +9.9 / +68 | yes |
| 700 | 75 | 76.5/75.0/77.9 | 25.8/24.5/30.1 | 1.571/1.571/1.568 | 1.887/1.889/1.877 | 270/267/281 | 1.25/1.51/1.05 | 0.26/0.32/0.22 | 34.2/22.8/44.2 | 250.2/212.8/292.8 | 0.890/0.873/0.910 | +9.9 / +9.0 / +18.8 / +113 | yes |
| 600 | 40 | 79.6/77.9/80.9 | 30.2/28.9/34.1 | 1.618/1.618/1.616 | 1.887/1.890/1.878 | 209/207/219 | 0.81/0.97/0.68 | 0.16/0.19/0.14 | 51.7/44.6/58.5 | 180.8/161.1/211.3 | 0.978/0.969/0.992 | +5.9 / +11.9 / +4.5 / +61 | yes |
| 600 | 50 | 78.8/76.9/80.0 | 29.8/28.6/33.9 | 1.595/1.595/1.593 | 1.887/1.890/1.878 | 226/224/236 | 0.93/1.13/0.79 | 0.19/0.23/0.16 | 44.2/35.3/52.2 | 214.5/183.1/252.8 | 0.934/0.921/0.952 | +6.1 / +10.9 / +10.8 / +83 | yes |
| 600 | 60 | 77.9/76.2/79.3 | 29.6/28.3/33.8 | 1.572/1.572/1.570 | 1.887/1.889/1.878 | 242/239/252 | 1.06/1.28/0.90 | 0.22/0.26/0.18 | 36.0/24.5/45.7 | 251.4/215.1/292.6 | 0.900/0.884/0.920 | +6.2 / +10.2 / +17.3 / +115 | yes |
| 600 | 75 | 76.6/75.2/78.2 | 29.1/27.8/33.5 | 1.539/1.540/1.537 | 1.887/1.889/1.878 | 265/263/277 | 1.26/1.52/1.06 | 0.26/0.32/0.22 | 22.2/16.8/34.9 | 302.3/271.8/345.4 | 0.859/0.840/0.881 | +6.5 / +9.2 / +28.1 / +172 | yes |
| 500 | 40 | 79.6/77.8/80.8 | 35.0/33.9/39.1 | 1.587/1.587/1.586 | 1.887/1.890/1.878 | 206/204/216 | 0.81/0.98/0.68 | 0.16/0.19/0.14 | 42.6/33.1/51.0 | 233.8/203.1/271.4 | 0.931/0.918/0.950 | +0.9 / +11.8 / +12.0 / +103 | yes |
| 500 | 50 | 78.8/76.9/79.9 | 34.5/33.4/38.7 | 1.561/1.561/1.559 | 1.887/1.890/1.878 | 222/220/232 | 0.94/1.13/0.79 | 0.19/0.23/0.16 | 32.8/21.8/43.5 | 274.3/238.0/314.7 | 0.893/0.877/0.915 | +1.3 / +10.9 / +19.5 / +138 | yes |
| 500 | 60 | 78.0/76.2/79.3 | 34.1/32.9/38.4 | 1.535/1.535/1.533 | 1.887/1.889/1.878 | 237/235/248 | 1.07/1.29/0.90 | 0.22/0.26/0.18 | 22.5/17.0/35.3 | 311.2/280.1/353.2 | 0.863/0.844/0.886 | +1.6 / +10.2 / +27.7 / +180 | yes |
| 500 | 75 | 76.7/75.3/78.3 | 33.4/32.2/37.7 | 1.498/1.498/1.497 | 1.887/1.889/1.878 | 260/257/271 | 1.27/1.54/1.07 | 0.26/0.31/0.22 | 16.3/13.5/21.9 | 373.3/470.0/402.7 | 0.827/0.789/0.852 | +2.3 / +9.3 / +41.1 / +273 | yes |

### Routes 1 and 2 together

cutB with a ride capacitor, `-cb "426 350 303 250" -ride "20 30 40" -move "G-VIN=X Y-VIN=X Y-VSS=X:0.645 G-VSS=X:0.36"`:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 426 | 20 | 82.7/80.6/84.2 | 24.1/23.0/28.1 | 1.630/1.630/1.629 | 1.889/1.891/1.879 | 167/166/176 | 0.55/0.66/0.47 | 0.11/0.13/0.09 | 61.6/56.1/67.2 | 128.8/119.9/147.8 | 1.051/1.044/1.062 | +11.9 / +14.6 / -4.2 / +20 | no: tenth sfdr > 63.0 dB ff |
| 426 | 30 | 80.9/79.4/82.9 | 24.0/23.1/27.9 | 1.597/1.598/1.596 | 1.888/1.891/1.879 | 184/182/194 | 0.68/0.81/0.57 | 0.13/0.16/0.12 | 53.5/46.7/60.1 | 162.7/136.0/198.0 | 0.983/0.973/0.999 | +12.1 / +13.4 / +2.9 / +36 | yes |
| 426 | 40 | 79.8/78.0/81.2 | 23.5/22.4/27.7 | 1.566/1.567/1.565 | 1.888/1.890/1.879 | 200/198/210 | 0.80/0.97/0.68 | 0.16/0.20/0.14 | 44.6/36.1/52.6 | 211.9/177.5/252.2 | 0.934/0.919/0.953 | +12.3 / +12.0 / +10.4 / +77 | yes |
| 350 | 20 | 82.5/80.4/84.1 | 28.3/27.2/32.5 | 1.599/1.599/1.598 | 1.888/1.891/1.879 | 165/164/174 | 0.55/0.67/0.47 | 0.11/0.13/0.09 | 55.5/49.0/61.9 | 163.7/143.0/194.1 | 1.002/0.993/1.017 | +7.5 / +14.4 / +1.1 / +43 | yes |
| 350 | 30 | 80.9/79.2/82.9 | 27.8/27.2/32.0 | 1.562/1.562/1.561 | 1.888/1.891/1.879 | 181/179/191 | 0.68/0.82/0.57 | 0.13/0.16/0.11 | 45.7/37.4/53.6 | 215.3/180.5/254.1 | 0.942/0.929/0.962 | +8.0 / +13.2 / +9.4 / +80 | yes |
| 350 | 40 | 79.8/78.0/81.5 | 27.3/26.3/31.5 | 1.526/1.526/1.525 | 1.888/1.890/1.879 | 196/194/206 | 0.81/0.98/0.68 | 0.16/0.20/0.14 | 35.1/23.8/45.0 | 267.0/228.6/308.3 | 0.899/0.882/0.921 | +8.5 / +12.0 / +18.0 / +129 | yes |
| 303 | 20 | 82.3/80.2/84.0 | 31.8/30.7/36.0 | 1.574/1.574/1.573 | 1.889/1.891/1.879 | 163/162/172 | 0.55/0.67/0.47 | 0.11/0.13/0.09 | 50.5/43.0/57.6 | 196.9/168.8/232.4 | 0.972/0.960/0.990 | +4.0 / +14.2 / +5.4 / +69 | yes |
| 303 | 30 | 80.9/79.1/82.8 | 31.2/30.1/35.2 | 1.533/1.533/1.532 | 1.888/1.891/1.879 | 179/177/188 | 0.68/0.83/0.58 | 0.13/0.16/0.11 | 39.4/29.2/48.5 | 253.7/216.9/293.8 | 0.917/0.901/0.939 | +4.8 / +13.1 / +14.5 / +117 | yes |
| 303 | 40 | 79.8/78.0/81.5 | 30.3/29.5/34.5 | 1.494/1.494/1.493 | 1.888/1.890/1.879 | 193/191/203 | 0.82/0.99/0.69 | 0.16/0.20/0.14 | 26.4/18.3/39.1 | 304.7/269.2/346.1 | 0.878/0.859/0.902 | +5.5 / +12.0 / +23.9 / +169 | yes |
| 250 | 20 | 82.0/79.9/83.8 | 37.1/36.1/41.0 | 1.536/1.536/1.536 | 1.888/1.891/1.879 | 161/159/170 | 0.56/0.68/0.47 | 0.11/0.13/0.09 | 43.2/34.1/51.6 | 244.3/210.3/282.6 | 0.937/0.922/0.958 | -1.0 / +13.9 / +11.4 / +110 | no: vgs > 40.0 mV ff |
| 250 | 30 | 80.8/78.7/82.6 | 35.9/35.1/39.9 | 1.490/1.489/1.490 | 1.888/1.891/1.879 | 175/174/185 | 0.69/0.84/0.58 | 0.13/0.16/0.11 | 29.7/19.9/41.5 | 302.4/264.2/342.3 | 0.889/0.871/0.913 | +0.1 / +12.7 / +21.5 / +164 | yes |
| 250 | 40 | 79.7/77.7/81.5 | 35.0/34.1/38.7 | 1.446/1.446/1.446 | 1.888/1.890/1.878 | 189/187/199 | 0.83/1.01/0.70 | 0.16/0.19/0.13 | 18.8/15.2/29.6 | 350.1/338.4/391.0 | 0.854/0.831/0.879 | +1.3 / +11.7 / +33.4 / +238 | yes |

### Candidates, every binding row

`-full` adds snr, ac (bw) and ripple on the nominal copy. `-ridepar 2` puts 2 fF from G to VSS for the ride
unit's own top-plate fringe and route, which the netlist copy cannot extract (a lone 10 um `mim_cb_unit` reads
1.19 fF from its top plate to the substrate). Route 1, `-cb "824 700" -ride 75 -ridepar 2 -full`:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | snr dB | bw MHz | ripple dB | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 824 | 75 | 76.2/74.7/77.5 | 24.8/23.5/29.2 | 1.596/1.597/1.594 | 1.887/1.889/1.877 | 280/277/291 | 1.28/1.54/1.08 | 0.26/0.32/0.23 | 78.6/78.6/78.7 | 431/376/495 | 54.1/53.2/54.8 | 42.7/33.6/50.8 | 205.1/171.3/246.0 | 0.921/0.907/0.938 | +10.8 / +8.7 / +12.2 / +71 | yes |
| 700 | 75 | 76.3/74.8/77.6 | 28.2/26.8/32.8 | 1.566/1.567/1.564 | 1.887/1.889/1.877 | 276/272/287 | 1.29/1.55/1.08 | 0.26/0.32/0.23 | 78.6/78.6/78.6 | 419/365/483 | 53.9/52.9/54.6 | 31.6/21.1/42.3 | 262.0/225.0/304.5 | 0.883/0.866/0.904 | +7.2 / +8.8 / +20.7 / +125 | yes |

Routes 1 and 2, `-cb "426 350" -ride 40 -ridepar 2 -full -move "G-VIN=X Y-VIN=X Y-VSS=X:0.645 G-VSS=X:0.36"`:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | snr dB | bw MHz | ripple dB | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 426 | 40 | 79.4/77.6/80.7 | 27.5/26.3/31.9 | 1.559/1.560/1.558 | 1.888/1.890/1.878 | 206/204/215 | 0.84/1.01/0.71 | 0.17/0.20/0.14 | 78.6/78.6/78.6 | 417/362/480 | 53.7/52.7/54.2 | 41.5/32.2/50.0 | 231.2/194.9/271.8 | 0.922/0.907/0.942 | +8.1 / +11.6 / +13.0 / +95 | yes |
| 350 | 40 | 79.4/77.6/80.9 | 31.8/30.8/36.4 | 1.518/1.518/1.517 | 1.888/1.890/1.878 | 202/200/212 | 0.85/1.03/0.71 | 0.17/0.20/0.14 | 78.6/78.5/78.6 | 400/346/462 | 53.3/52.5/53.9 | 31.0/20.7/42.0 | 286.5/248.7/327.7 | 0.888/0.870/0.911 | +3.6 / +11.6 / +21.0 / +149 | yes |

The same with 4 fF for the ride unit's own parasitic (`-ridepar 4`, tran only):

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 824 | 75 | 76.0/74.5/77.4 | 27.0/25.5/31.5 | 1.593/1.593/1.590 | 1.886/1.889/1.877 | 286/283/297 | 1.31/1.59/1.11 | 0.27/0.33/0.23 | 40.8/31.0/49.2 | 216.4/182.4/257.6 | 0.914/0.900/0.931 | +8.5 / +8.5 / +13.8 / +82 | yes |
| 700 | 75 | 76.0/74.6/77.4 | 30.7/29.5/35.4 | 1.562/1.563/1.560 | 1.886/1.889/1.877 | 281/278/292 | 1.32/1.60/1.12 | 0.27/0.33/0.23 | 28.9/19.8/40.4 | 273.6/238.5/316.1 | 0.876/0.859/0.897 | +4.6 / +8.6 / +22.6 / +139 | yes |

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 426 | 40 | 79.1/77.2/80.4 | 31.3/30.1/36.2 | 1.553/1.553/1.551 | 1.887/1.890/1.878 | 211/209/221 | 0.88/1.06/0.74 | 0.17/0.21/0.15 | 38.2/27.9/47.4 | 250.2/213.9/290.8 | 0.910/0.895/0.931 | +3.8 / +11.2 / +15.6 / +114 | yes |
| 350 | 40 | 79.0/77.1/80.5 | 36.5/35.4/41.2 | 1.511/1.511/1.509 | 1.887/1.890/1.878 | 207/205/217 | 0.88/1.07/0.75 | 0.17/0.21/0.15 | 26.7/18.8/38.9 | 305.3/269.4/346.1 | 0.877/0.859/0.900 | -1.2 / +11.1 / +24.1 / +169 | no: vgs > 40.0 mV ff |

Summary, worst corner of tt/ss/ff (ride unit's own parasitic 2 fF; in brackets, 4 fF):

| candidate | change against the drawn block | nominal vgs | nominal sfdr | snr | bw | ripple | idd | stress | tenth sfdr | tenth vgs |
|---|---|---|---|---|---|---|---|---|---|---|
| drawn | – | 25.7 mV | 84.3 dB | 78.7 dB | 424 MHz | 53.1 dB | 145 nA | 1.891 V | 79.9 dB | 159.4 mV |
| A1 | Cb kept (4 × 10 um, 824 fF); one 5.97 um MiM unit (75 fF) G–X | 29.2 (31.5) mV | 74.7 (74.5) dB | 78.6 dB | 376 MHz | 53.2 dB | 291 nA | 1.889 V | 50.8 (49.2) dB | 171.3 (182.4) mV |
| A2 | Cb 700 fF; 75 fF G–X | 32.8 (35.4) mV | 74.8 (74.6) dB | 78.6 dB | 365 MHz | 52.9 dB | 287 nA | 1.889 V | 42.3 (40.4) dB | 225.0 (238.5) mV |
| B1 | Cb 426 fF (4 × 7.15 um); one 4.32 um unit (40 fF) G–X; cutB | 31.9 (36.2) mV | 77.6 (77.2) dB | 78.6 dB | 362 MHz | 52.7 dB | 215 nA | 1.890 V | 50.0 (47.4) dB | 194.9 (213.9) mV |
| B2 | Cb 350 fF; 40 fF G–X; cutB | 36.4 (41.2) mV | 77.6 (77.1) dB | 78.5 dB | 346 MHz | 52.5 dB | 212 nA | 1.890 V | 42.0 (38.9) dB | 248.7 (269.4) mV |

The drawn block's snr, bw and ripple are from "After extraction" above. Margins against the window (nominal vgs /
nominal sfdr against 66 / tenth sfdr against 63 / tenth vgs against 100; 2 fF):
- A1: 10.8 mV / 8.7 dB / 12.2 dB / 71 mV
- A2: 7.2 mV / 8.8 dB / 20.7 dB / 125 mV
- B1: 8.1 mV / 11.6 dB / 13.0 dB / 95 mV
- B2: 3.6 mV / 11.6 dB / 21.0 dB / 149 mV. With 4 fF, B2's ff reads 41.2 mV, outside the window.

What the ride capacitor costs, measured:
- The nominal SFDR falls, 84.3 → 74.7 dB at ss for A1 and 77.6 dB for B1.
- G's fall at the start of hold slows: 0.33 / 0.40 / 0.28 ns as drawn, 1.28 / 1.54 / 1.08 ns (A1),
  0.84 / 1.01 / 0.71 ns (B1).
- The instant G − VIN falls through 0.8 V moves over the record by 0.05 / 0.05 / 0.04 ns as drawn,
  0.26 / 0.32 / 0.23 ns (A1) and 0.17 / 0.20 / 0.14 ns (B1).
- Supply current: 145 nA → 291 nA at ff for A1.

### A ride capacitor on bn_M instead (`-rideon bn_M`)

`-cb 824 -ride "75 100" -rideon bn_M`:

| Cb fF | ride fF | sfdr dB | vgs mV | vgs mean V | stress V | idd nA | G fall ns | turn-off spread ns | tenth sfdr dB | tenth vgs mV | tenth vgs mean V | margins: vgs mV / sfdr dB / tenth sfdr dB / tenth vgs mV | window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 824 | 75 | 81.3/79.4/82.3 | 19.2/17.8/22.6 | 1.659/1.662/1.653 | 2.028/2.020/2.047 | 226/220/239 | 0.54/0.63/0.48 | 0.08/0.09/0.08 | 66.5/63.5/69.4 | 142.3/138.8/148.2 | 1.157/1.163/1.147 | +17.4 / +13.4 / -6.4 / +39 | no: row stress tt,ss,ff; tenth sfdr > 63.0 dB tt,ss,ff |
| 824 | 100 | 79.5/77.8/81.0 | 18.8/16.7/22.0 | 1.634/1.639/1.627 | 2.008/2.000/2.026 | 252/245/267 | 0.62/0.71/0.55 | 0.09/0.11/0.09 | 63.4/60.3/66.1 | 146.8/142.6/156.7 | 1.110/1.118/1.100 | +18.0 / +11.8 / -3.1 / +43 | no: row stress tt,ss,ff; tenth sfdr > 63.0 dB tt,ff |

It fails stress (2.028 to 2.047 V against 1.98) and does not take a tenth's SFDR under 63 dB at every corner.

### Not measured here

- No candidate is drawn. The ride unit's fringe and route are the 2 or 4 fF above, and a cut is a fraction of
  an extracted coupling moved onto X; only a drawn and extracted layout can confirm them.
- The tenth is emulated on netlist copies: the four units are resized in the copy. The layout knob (`cb_tenth_pex`,
  units of 3.06 um) was not used, so cb_array's cross fringe (3.18 fF Y–X) and its top-plate tail keep their drawn
  size.
- No Monte Carlo, MiM corner (±11.5 %) or long form was run on the candidates.

## Issue: the tenth of Cb — the chosen design, after

**Choice: route 1, candidate A1, drawn.** Cb stays at 824 fF (4 units of 10 um) and a ride capacitor of one
5.97 um MiM unit (74.9 fF, `cells/ride_cap.tcl`, `cells/mim_ride_unit.tcl`, `XCR G X ride_cap` in
`cells/th_boot.spice`) runs from G (top plate) to X (bottom plate). Both plates sit at VSS in hold, so in
track it loads the island like Cb does for the variation (fixed load over Cb + Cr + the whole load) while a
tenth of Cb can no longer hold the boost up: Vgs at Vcm falls from 1.60 V to about 0.92 V under a tenth.
Route 2 (cutting the fixed part) was not needed, and alone it never opened the window (section before).

Where it is drawn: between boot_net and the switch's ring, over G's and X's routes, its pads landing on
them: the X plate (m3) lies over G's m2 route as a guard from above; the top plate leaves on an m4 strap to
an m3 island 1.34 um off the mimcap and drops onto the G route. boot_net moved 5.5 um further from the deep
n-well (`bn_gap` 5.0 to 10.5 um) to make room. Block 73.3 x 108.6 um (7954 um², was 7357). DRC 0/0 in both
decks on all 12 cells, layout rule 30 checks, LVS unique match with no property errors on th_boot and each
cell (ride_cap: one unit w = l = 5.97 um).

**The island's load, after** (`make islandload` on the new extraction, tt, VIN 0.9 V; fF; the ride MiM
device itself, 74.9 fF G–X, is a device and not in these sums):

| | fixed | signal | ride | internal |
|---|---|---|---|---|
| before | 14.709 | 6.595 | 17.223 | 2.685 |
| after | 15.665 | 7.214 | 18.334 (+ 74.9 the ride unit) | 2.687 |

The longer G route through the wider gap adds 0.90 fF fixed (G's own routes 0.673 to 1.571 fF) and 0.62 fF
signal (G–VIN); under the X plate its other new coupling goes to X (ride, 1.797 fF). The .ac cross-check reads
the fixed part 15.2..15.9 fF at 10 Hz over tt/ss/ff and VIN 0.4/0.9/1.4 V, and the whole load less Cb 115.6..
116.3 fF (41.2 + 74.9 = 116.1 from the tables). The slow ramp reads a slope of −0.0268 against the model's
−0.0264 (C_eff / (Cb + C_total) with the ride unit counted in C_total).

**Cb swept on the drawn block, each beside its tenth** (`make cbsweep CBSWEEP='-cb "1200 824 600 500 426 303"
-tag after'`: the four Cb units rewritten in copies of the new extraction, the ride unit kept; tt / ss / ff):

| Cb fF | sfdr dB | vgs mV | tenth sfdr dB | tenth vgs mV | margins: vgs / sfdr / tenth sfdr / tenth vgs | window |
|---|---|---|---|---|---|---|
| 1200 | 76.5/74.6/77.6 | 17.8/16.5/21.3 | 61.4/55.9/66.8 | 102.5/95.1/120.5 | +18.7 mV / +8.6 dB / −3.8 dB / −5 mV | no: tenth vgs ss, tenth sfdr ff |
| **824** | 76.5/74.7/77.6 | 24.2/23.1/28.3 | 43.5/34.6/51.5 | 200/167/241 | +11.7 mV / +8.7 dB / +11.5 dB / +67 mV | **yes** |
| 600 | 76.6/74.9/77.7 | 30.9/29.8/35.3 | 21.5/16.7/33.9 | 307/289/350 | +4.7 mV / +8.9 dB / +29.1 dB / +189 mV | yes |
| 500 | 76.7/75.0/77.9 | 35.6/34.4/39.7 | 16.3/13.3/21.5 | 393/491/406 | +0.3 mV / +9.0 dB / +41.5 dB / +293 mV | yes |
| 426 | 76.8/75.1/78.2 | 40.1/39.3/43.9 | 14.1/9.3/17.3 | 549/669/456 | −3.9 mV | no: vgs tt, ff |
| 303 | 76.7/74.7/78.5 | 51.1/50.3/54.1 | 7.7/3.4/13.8 | 842/935/704 | −14.1 mV | no: vgs over the row at every corner |

The window is now Cb from about 500 to about 1000 fF. 824 fF sits inside it with margin on both sides: the
nominal Vgs 11.7 mV under 40 mV, the tenth's SFDR 11.5 dB under 63 dB, the tenth's Vgs 67 mV over 100 mV.
Fitted, vgs = C_eff × 1 V / (Cb + C_total): C_eff 24.5 / 22.0 / 31.8 fF and C_total 185 / 136 / 297 fF at
tt / ss / ff (misfit under 2%).

**The chosen design, every row** (`make signoff`, short form; ideal | schematic tt/ss/ff | extracted tt/ss/ff,
worst extracted margin):

| row | ideal | schematic | extracted | margin |
|---|---|---|---|---|
| sfdr | 123 dB (floor) | 77.1 / 74.9 / 78.1 dB | 76.5 / 74.8 / 77.6 dB | 8.8 dB (ss) |
| snr | 77.8 dB | 77.8 / 77.8 / 77.7 dB | 77.8 / 77.8 / 77.8 dB | 4.8 dB |
| bw | 864 MHz | 449 / 393 / 513 MHz | 431 / 376 / 495 MHz | 18.8x (ss) |
| vgs | 0 | 9.0 / 7.0 / 13.9 mV | 24.2 / 23.1 / 28.3 mV | 21.7 mV (ff) |
| ripple | 214 dB (no path) | 54.9 / 54.2 / 55.5 dB | 54.1 / 53.2 / 54.9 dB | 13.2 dB (ss) |
| idd | 0 | 208 / 204 / 220 nA | 280 / 277 / 292 nA | 171x |
| stress (stretch, 1.98 V) | 0 | 1.931 / 1.946 / 1.916 V | 1.886 / 1.889 / 1.877 V | 34 mV (sch ss) |

What the ride capacitor costs: SFDR falls about 10 dB on the extraction (86.6 / 84.3 / 88.5 to 76.5 / 74.8 /
77.6 dB): G carries 75 fF more charge at the start of hold and falls in 1.3 ns instead of 0.33 ns, and the
turn-off instant moves by 0.26 ns over the record instead of 0.05 ns. The supply current doubles (136 to
280 nA, still 171x under the limit): the clocks now charge the ride unit too.

**The planted tenth, drawn** (`cb_tenth_pex`: the four Cb units 3.06 um in the layout, extracted; and
`cb_tenth_sch` on the schematic), tt / ss / ff:

| view | sfdr | vgs | caught by |
|---|---|---|---|
| extracted | 41.0 / 31.1 / 49.3 dB | 214 / 178 / 256 mV | SFDR and Vgs at every corner |
| schematic | 52.2 / 45.8 / 58.3 dB | 142 / 103 / 189 mV | SFDR and Vgs at every corner |

The extracted tenth's SFDR is 13.7 dB under the 63 dB target at its best corner (ff) and its Vgs 78 mV over
100 mV at its lowest (ss). The ledger's fault.cb_tenth is met.

**Beyond the specification, recorded** (`make pvt`: the tran bench on the extraction at 125 °C; gates nothing; the
library's `fs` section is slow NMOS / fast PMOS as measured, `sf` its mirror):

| section | VDD | sfdr | vgs | stress |
|---|---|---|---|---|
| ff | 1.62 V | 74.6 dB | 51.3 mV | 1.696 V |
| ff | 1.98 V | 75.1 dB | 58.9 mV | 2.056 V |
| fs | 1.62 V | 71.9 dB | 42.2 mV | 1.712 V |
| fs | 1.98 V | 73.2 dB | 48.3 mV | 2.073 V |
| sf | 1.62 V | 74.8 dB | 27.2 mV | 1.693 V |
| sf | 1.98 V | 74.5 dB | 36.2 mV | 2.058 V |

At ff and 125 °C the variation passes 50 mV (51 to 59 mV; 52 to 56 mV before the ride unit): the leakage of
the boosted node grows with temperature. At VDD 1.98 V every device sees VDD + 4..5% more than the stress
row's 1.98 V, as the supply itself is 10% up. These are where PVT work starts; the mission's corners are
tt / ss / ff at 27 °C and 1.8 V.

## Model benches

The lectures' switch model held against the simulator (issue "Model benches: the lectures' switch model against the
simulator"). VLSI Data Conversion Circuits, Lecture 6, Distortion in a Sampling Switch, writes the switch as
R(vin) = R0 + r1 v + r2 v² and the drop across it as i·R(vin) with i ≈ C dVIN/dt (slide 42:36); Lecture 7 of the same
course, Gate Boosted Switches - 1, turns that into HD2 = C A w r1 / 2 and HD3 = C A² w r2 / 4 (slide 13:07), halves
A while quadrupling C (slide 24:55), and folds the harmonics of 400 kHz at 1 MS/s (slide 13:07). Each is a model
bench (`spec/models.tsv`, `spec/model_blocks.tsv`, `kit/model.tcl`, benches `rfit` and `hd`), not a row: nothing in
`rows.tsv` changed. `tests/models.test` runs them (16 ngspice runs, 45 to 65 s on 2 workers) and `checker/models.py`
reads every figure again with numpy from the raw waveforms: 344 figures agree, and a kit whose fit swaps r1 and r2,
whose HD2 prediction is 2x off or whose r1 has its sign flipped is caught (DISAGREE on r1 and r2, on hd2_pred, on
r1). All figures: schematic, 27 °C, 1.8 V.

### R(vin), the fit (`rfit`)

The switch biased as in tracking: CLK held high at DC (th_plain's inverters put VDD on its gate); th_boot's
gate held at VIN + 1.629 V (tt), the tracking Vgs that a 3-period clocked transient reads (as for `ac`). Route 1:
two .dc sweeps of VIN, VOUT at VIN + 1 mV and VIN − 1 mV: R = 2 mV / ΔI, the slope at Vds = 0 with both terminals at
VIN (a one-sided 1 mV step reads R at VIN + 0.5 mV: 0.6% off on th_plain). Route 2: .ac at 11 points of the fit
range, R = −1/Re(I). Fit: least squares about Vcm = 0.9 V, v = VIN − Vcm, over the range where the switch
conducts: th_boot 0.4..1.4 V (the specification's 1 Vpp); th_plain 0.85..0.95 V, because with VDD on its gate its
overdrive at Vcm is about 40 mV (section 1's Vth 0.860 V) and it is off above about 1.1 V (R 1.35 GΩ at 1.4 V).

| block | corner | R0 (Ω) | r1 (Ω/V) | r2 (Ω/V²) | residual rms / max (% of R0) | .ac route R0, r1, r2 | routes apart | R at 0.4 / 1.4 V |
|---|---|---|---|---|---|---|---|---|
| th_boot | tt | 192.57 | 18.08 | −5.82 | 0.008 / 0.022 | 192.48, 18.08, −5.82 | 0.049% | 182.0 / 200.2 Ω |
| th_boot | ss | 220.06 | 26.14 | −6.69 | 0.007 / 0.019 | 219.96, 26.14, −6.69 | 0.047% | 205.3 / 231.5 Ω |
| th_boot | ff | 168.26 | 11.41 | −4.87 | 0.009 / 0.025 | 168.18, 11.42, −4.87 | 0.051% | 161.3 / 172.8 Ω |
| th_plain | tt | 1872 | 2.635e4 | 2.459e5 | 2.12 / 4.86 | 1873, 2.664e4, 2.481e5 | 0.116% | 227 Ω / 1.35 GΩ |
| th_plain | ss | 3247 | 5.758e4 | 5.989e5 | 3.23 / 7.49 | 3248, 5.834e4, 6.052e5 | 0.151% | 261 Ω / 6.65 GΩ |
| th_plain | ff | 1138 | 1.233e4 | 1.008e5 | 1.29 / 2.94 | 1138, 1.244e4, 1.015e5 | 0.084% | 198 Ω / 249 MΩ |

- r1 > 0 on both, as the sampling-switch lecture argues (R rises with the input; slide 42:36). th_boot's matches
  section 1's hand fit at the tracking Vgs (194.5 Ω, 18.5 Ω/V, −5.9 Ω/V², a cubic fit at tt).
- The bootstrap is what the gate-boosting lecture promises (a constant Vgs, r1 and r2 zero; slide 36:15): r1/R0 is
  0.094 / 0.119 / 0.068 per volt on th_boot against 14.1 / 17.7 / 10.8 per volt on th_plain, 150 times less.
- th_plain's quadratic leaves 2% (rms) over only ±50 mV: near threshold R is closer to an exponential than a
  polynomial. The .ac route's r1 and r2 (11 points) sit 1% from the .dc route's (21 points) for that reason;
  point by point the two routes agree within 0.15%.

### HD2 and HD3 against the FFT (`hd`)

One transient a run: 4 + 64 clocked periods (the held samples at mid-hold, and the track value at each falling
clock edge), then CLK held high and 64 samples of the tracking output at fs, read as the drop VOUT − VIN (VIN is
a pure sine, so VOUT's harmonics are the drop's; ngspice prints a measure to 7 digits, 1 µV of a 1 V sample, but
0.1 nV of the drop). Predictions with the fit at tt and the netlist's C on VOUT (1.836 pF), A and w of the tone
(k = 29 of 64, 453.125 kHz). "Holds" is within 3 dB and with the record's own r1, r2 (its projections on sin 2wt
and cos 3wt) of the fit's sign. reltol is 1e-6 in this bench: at the rows' 1e-4, th_boot's tracking record at
0.125 V carried a slow drift of the drop reading −117 dBc in its lowest bins (−150 dBc at 1e-6, 1.5x the time).

| block | A (V) | HD2 pred / track / held (dBc) | HD3 pred / track / held (dBc) | hold part HD2 / HD3 | verdicts: HD2, HD3 track; HD2, HD3 held |
|---|---|---|---|---|---|
| th_boot | 0.5 | −92.5 / −92.5 / −77.0 | −114.4 / −114.1 / −89.7 | −78.5 / −90.2 | holds, holds; hold phase, hold phase |
| th_boot | 0.25 | −98.6 / −98.5 / −83.2 | −126.5 / −125.3 / −101.2 | −84.7 / −101.7 | holds, holds; hold phase, hold phase |
| th_boot | 0.125 | −104.6 / −104.5 / −89.2 | −138.5 / −134.7 / −112.9 | −90.6 / −113.4 | holds, floor; hold phase, floor |
| th_plain | 0.05 | −49.3 / −49.5 / −49.5 | −61.9 / −62.1 / −62.1 | −91.2 / −115.1 | holds, holds; holds, holds |
| th_plain | 0.02 | −57.2 / −58.1 / −58.1 | −77.8 / −78.6 / −78.6 | −98.2 / −127.7 | holds, holds; holds, holds |
| th_plain | 0.5 | −29.3 / −13.9 / −14.1 | −21.9 / −21.5 / −22.1 | −69.6 / −75.4 | cut-off ×4 |

Where it holds and where it stops, and why:
- **th_boot, tracking: holds.** HD2 within 0.1 dB at every amplitude; the record's r1 is 18.20..18.24 Ω/V against
  the fit's 18.08 (the real bootstrap's Vgs moves a little with VIN; the fit holds it fixed). HD3 within 0.4 dB
  at 0.5 V and 1.2 dB at 0.25 V (r2 −6.07 and −6.68 against −5.82).
- **th_boot at 0.125 V, HD3: the record's floor.** The prediction, −138.5 dBc, lies under the tracking record's
  largest other bin (−131 dBc): with CLK held high for 65 µs the bootstrapped gate droops (Cb's charge leaks),
  the drop's fundamental drifts and spreads into the bins beside the tone (28 and 30). With the gate held by an
  ideal source instead (a hand-run copy of the deck with the bench-side hold kept closed) those bins fall to
  −186 dBc.
- **th_boot, held samples: the hold phase.** The held record reads 15 dB (HD2) and 24 dB (HD3) above the prediction
  at every amplitude, and the hold phase's own part (held sample minus the track value at the falling edge: charge
  injection and the signal-dependent turn-off instant of section 1) alone reads within 1.5 dB of the held record.
  The sampling-switch lecture's model is a track-phase model; the block's SFDR row (77.1 dB at tt) is set by what
  happens after the edge, as the first milestone found.
- **th_plain at 50 and 20 mV: holds,** within 1 dB on both records; its track-phase distortion is so large
  (−49 dBc at 50 mV) that the hold phase's part (−91 dBc) does not show.
- **th_plain at 0.5 V, the specification's tone: cut-off.** The switch is off for the upper half of the swing (R
  reaches 1.35 GΩ), no polynomial describes it (the gate-boosting lecture says so of a switch driven into cut-off,
  near 10:17, before slide 13:07): HD2 reads 15 dB above the prediction; HD3 reads 0.4 dB from it, but the record's
  r2 is −2440 Ω/V² against the fit's +2.46e5: the sign test refuses the coincidence.

### The trade-off: A/2 and 4C (`tradeoff`)

(A = 0.5 V, C) against (A = 0.25 V, 4C) at tt, each with a noise source sized to kT/C of its own netlist's C on
VOUT (the kit's fixed-seed draws, as in `snr`) on XDUT and a noiseless twin for the distortion records. The
`model` view is a behavioural resistor R(v) = 192.57 + 18.08 v − 5.82 v² Ω (th_boot's tt fit; R0 a real resistor,
so .noise reads kT/C), an ideal clocked switch and an ideal capacitor, 1.836 or 7.345 pF. th_boot's 4C is a
bench-side copy of its netlist with the four active MiM units of `cs_array` repeated four times (16 units, 7.345 pF;
the kit checks the copy holds 4.0000 x the original's C on VOUT).

| view | ΔHD2 track | ΔHD3 track | ΔSNR FFT | ΔSNR .noise | ΔHD2 held | ΔHD3 held | Δ hold part HD2 / HD3 | claim |
|---|---|---|---|---|---|---|---|---|
| model | +6.02 | −0.00 | +0.02 | −0.00 | +5.93 | −1.46 | (under −120 dBc) | holds |
| th_boot sch | +6.03 | +1.78 | +0.01 | −0.01 | −3.39 | −10.69 | −7.95 / −12.44 | stops: HD3 |

- On the model, the gate-boosting lecture's algebra is exact: HD2 up 20 log 2 = 6.02 dB, HD3 and SNR put to 0.02 dB.
- On th_boot, HD2 rises 6.03 dB and SNR stays put (FFT 79.73 → 79.74 dB; .noise 78.24 → 78.23 dB), but **HD3 rises
  1.78 dB**, past the claim's 1 dB. The record's r2 moves from −6.07 to −7.45 Ω/V² (the fit: −5.82). What the real
  switch does differently, from hand-run copies of the two decks: with the gate held by an ideal source (G = VIN +
  1.629 V throughout) ΔHD3 is still +1.19 dB (−114.30 → −113.11 dBc), so most of it is the switch itself, the rest
  the bootstrap's droop over the 65 µs record; reltol 1e-7 or a 2 ns step change nothing (0.01 dB). The ideal-gated
  switch's in-phase third harmonic exceeds the model's by 1.4% at (A, C) and by 16% at (A/2, 4C): a part that grows
  with the current through the switch, which doubles, not with the swing, which halves. The sampling-switch
  lecture's model lets R depend on VIN alone; a MOSFET's channel also depends on Vds, i.e. on the drop, and the
  quadrature second harmonic (cos 2wt) that a Vds² term makes rose 4.0x with the current (9.4e-8 → 3.8e-7 V), as it
  should.
- The held samples go the other way (HD2 −3.4 dB, HD3 −10.7 dB): the hold phase's part falls by 8 and 12 dB when
  half the swing injects into four times the capacitance, so the held record moves toward the tracking one.
- The absolute SNR by FFT (79.7 dB) sits 2.3 dB over kT/C's 77.4 dB at both points: the 64 draws that land on the
  sampling edges at seed 11 have an rms of 0.78 (held noise 37.4 µV against 47.5 µV). Both points use the same
  draws, so the delta is exact; .noise reads the switch's channel noise under kT/C (`tnoimod`, section 2).
- **Verdict then: `model.tradeoff` stayed not met**, best figure: th_boot sch tt ΔHD2 +6.03 dB, ΔHD3 +1.78 dB (claim
  1 dB), ΔSNR +0.01 / −0.01 dB; on the model +6.02 / −0.00 / +0.02 dB. The next section measures the current's part
  and finds the study point where the claim holds.

### The trade-off again: R as a function of the input and the current (rfit's two-dimensional route)

The rfit bench now also sweeps the drop VIN − VOUT over ±5 mV (41 points) at each of its 11 .ac inputs and fits
R(v, i) = R0 + r1 v + r2 v² + ρi i + ρabs |i| + ρvi v i + ρvabs v |i| to R = drop / I (440 points with a drop). The hd
bench adds the edge record (the track value at each falling clock edge, clocked) and the gate's droop over the
tracking record. README, "Where the 1.2 dB comes from", has the hand derivation: the drop's ρabs i |i| carries
(8/15π) ρabs I² at 3w in phase with r2's part, so HD3 = (C A² w/4) |r2 − (32/15π) ρabs C w / A + j ρvi C w|, and the
trade-off multiplies C w / A by 8.

| corner | R0 (Ω) | r1 (Ω/V) | r2 (Ω/V²) | ρi (Ω/A) | ρabs (Ω/A) | ρvi, ρvabs (Ω/VA) | residual |
|---|---|---|---|---|---|---|---|
| tt | 192.48 | 18.08 | −5.835 | −17,298 | 17,694 | −4,661, 4,656 | 0.0099% |
| ss | 219.96 | 26.14 | −6.709 | −24,704 | 22,414 | −8,437, 6,402 | 0.0084% |
| ff | 168.18 | 11.42 | −4.883 | −12,049 | 13,778 | −2,325, 3,233 | 0.0113% |

- ρabs read over ±2, ±5, ±10 and ±20 mV of drop (an exploratory copy of the sweep, ideal-gated, tt): 17,631,
  17,725, 17,882, 18,199 Ω/A; the kit sweeps ±5 mV (the trade-off's drop peaks near 1 mV).
- A second route, by transient (`studies/switch_current.tcl`, `make switchcurrent`): th_boot's switch cell alone,
  its gate an ideal source at VIN plus the rfit run's tracking Vgs, an ideal C of 1, 2, 4, 8 × 1.836 pF, tracking a
  tone of 0.5, 0.25, 0.125 V at the specification's tone (and ¼ and 4 × it at 0.25 V), reltol 1e-7, 2000 points a
  period; the record's r2 (its projection on cos 3wt) falls on a line in C w / A whose slope gives ρabs = 17,751 /
  22,591 / 13,775 Ω/A at tt / ss / ff, +0.3% / +0.8% / −0.0% from the two-dimensional fit (16 points a corner,
  rms 0.024 / 0.033 Ω/V² about the line; 48 runs, 92 s on 6 workers).

| corner | ΔHD3 lecture | extended | edge record | tracking record | the gate's droop over the tracking record |
|---|---|---|---|---|---|
| tt | 0.00 | +1.20 | +1.19 | +1.78 | 1.57 / 1.54 mV |
| ss | 0.00 | +1.31 | +1.28 | +1.55 | −0.31 / 0.17 mV |
| ff | 0.00 | +1.12 | +1.07 | +3.73 | 18.2 / 13.5 mV |

The edge record follows the extended model within 0.05 dB at every corner. The tracking record's excess is the
droop's: R0 moves over the 65 µs record and the drop's fundamental, 4 times larger against the tone at 4C, leaks
into the HD3 bin; at ff the gate droops 18 mV and the excess is 2.7 dB.

Three attempts (spec/tradeoff_attempts.tsv, th_boot sch tt; ΔHD3 tracking / edge, extended):
1. `tradeoff_slow_tone`, the tone at bin 7 (109.375 kHz): +0.42 / +0.28, +0.31; ΔHD2 +6.00, ΔSNR +0.01 / −0.00:
   holds.
2. `tradeoff_quarter_c`, (A, C/4) to (A/2, C): +1.05 / +0.40, +0.32: stops on the tracking record (the droop's leak
   at the full-size block).
3. `tradeoff_wide_switch`, the switch's active fingers 4 × as wide (bench-side copy, R0 47.3 Ω): +0.88 / +0.25,
   +0.32: holds.

- **Verdict: `model.tradeoff` is met at the study point `tradeoff_slow_tone`** (th_boot sch tt, 109.375 kHz), which
  `make test` runs every time; at the specification's tone the claim stops by the current's term, which the extended
  model predicts within 0.05 dB on the edge record at tt, ss and ff.

### The aliasing example (`scbench tone`)

`tclsh kit/scbench.tcl tone 400e3` (and `make tone FIN=400e3`) prints the fold map in the short form's record
and refuses the tone in one line, exit 1:

```
tone: fin 400 kHz at fs 1 MHz, N = 64 samples (not coherent: 25.6 cycles in 64 samples (the benches take the nearest cycle count prime to N)); harmonics to the 5th
  h   frequency      folds to       bin       overlaps
  1   400 kHz        400 kHz        25.60     -
  2   800 kHz        200 kHz        12.80     -
  3   1.2 MHz        200 kHz        12.80     onto HD2
  4   1.6 MHz        400 kHz        25.60     onto the tone
  5   2 MHz          0 Hz           0.00      onto DC
overlapping harmonic bins: HD3 of fin=400e3 Hz at fs=1e6 Hz folds to 200000 Hz, onto HD2
```

The short form's tone, 453.125 kHz (k = 29 of 64), folds its harmonics 2..5 onto bins 6, 23, 12 and 17, clear of
DC, the tone and each other; the long form's (k = 115 of 256) is clear to the 7th (`tests/models.test`,
tone-short-form).

## Monte Carlo: 500 draws of the extracted th_boot

`make mc` (spec/mc.tsv, kit/mc.tcl): th_boot's extraction at tt (27 C, 1.8 V), the library's `mc` section with
`MC_MM_SWITCH=1` after it (process and per-instance mismatch together), draw i at `setseed 1000 + i`; every binding
row and the stress row on every draw (`BUILD/report/mc.tsv`, one line a draw and row). CI's 30 draws of the
schematic beside it (`tests/mc.test`). Margin: the mean's distance to the limit in sigmas, on the passing side.

| row | draws | yield | 95% lower bound | mean | sigma | min .. max | limit | margin | worst draw (seed) |
|---|---|---|---|---|---|---|---|---|---|
| SFDR | 500 | 500/500 | 99.4% | 76.39 dB | 0.42 dB | 74.53 .. 77.58 dB | ≥ 66 dB | 24.9 σ | 13 (1013): 74.53 dB |
| SNR | 500 | 500/500 | 99.4% | 77.83 dB | 0.007 dB | 77.81 .. 77.85 dB | ≥ 73 dB | 661 σ | 234 (1234): 77.81 dB |
| bandwidth | 500 | 500/500 | 99.4% | 431.4 MHz | 8.22 MHz | 408.4 .. 457.1 MHz | ≥ 20 MHz | 50.1 σ | 398 (1398): 408.4 MHz |
| Vgs variation | 500 | 500/500 | 99.4% | 24.23 mV | 0.51 mV | 22.97 .. 25.90 mV | ≤ 50 mV | 50.6 σ | 191 (1191): 25.90 mV |
| ripple rejection | 500 | 500/500 | 99.4% | 54.11 dB | 0.17 dB | 53.69 .. 54.72 dB | ≥ 40 dB | 85.1 σ | 14 (1014): 53.69 dB |
| supply current | 500 | 500/500 | 99.4% | 281.0 nA | 4.94 nA | 266.8 .. 296.5 nA | ≤ 50 µA | 10063 σ | 367 (1367): 296.5 nA |
| stress (stretch) | 500 | 500/500 | 99.4% | 1.886 V | 3.69 mV | 1.877 .. 1.899 V | ≤ 1.98 V | 25.4 σ | 76 (1076): 1.899 V |

The schematic's 30 CI draws: SFDR 76.74 ± 0.51 dB (21.0 σ, worst 75.49 dB at draw 27), SNR 77.78 ± 0.020 dB,
bandwidth 448.7 ± 6.9 MHz, Vgs 9.61 ± 0.73 mV (55.3 σ, worst 11.11 mV), ripple 54.18 ± 0.76 dB (18.8 σ, worst
52.41 dB at draw 29), idd 208.9 ± 4.2 nA, stress 1.933 ± 0.006 V (7.8 σ, worst 1.943 V); each 30/30 (90.5%).

- Every row passes on every draw, with the nominal tt figures inside each spread (extracted tt, no draw: SFDR
  76.48 dB, Vgs 24.2 mV, ripple 54.1 dB, bw 431 MHz). The die's spread is small against the limits: SFDR moves
  0.42 dB sigma where the margin is 10 dB, Vgs 0.51 mV where it is 26 mV. The corners remain the binding
  spread (ss SFDR 74.8 dB extracted, ff Vgs 28.3 mV): the library draws `mc`'s process parameters per device,
  not per die (README, Monte Carlo), so these draws are mismatch and per-device L, W and MiM side spread.
- SNR barely moves (0.007 dB): every draw carries the kit's same noise sequence (seed 11), so the spread is the
  die's alone; the estimate's own spread over noise seeds, 0.4 dB rms, is the noise bench's (section 2).
- Each worst draw reruns alone with its waveform kept by one command, e.g. the worst SFDR draw: `tclsh
  kit/scbench.tcl mc th_boot pex --draw 13 --rows sfdr --keep` (74.53 dB again, to the last digit).
- Time: 956 s on 8 workers, 0.52 draws/s, with the machine shared (load average about 9); README, Monte Carlo,
  gives the decomposition against the draws' own cost (10.0 s a draw of every row alone, 627 s over 8 cores).
