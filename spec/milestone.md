# First milestone: hand analysis of the th_boot limits

This note checks each binding row of `rows.tsv` against hand analysis of the drawn schematic
(`cells/th_boot.spice`). A row is either confirmed or revised once, by 2x (6 dB) at most. A revision
has to come from what the system needs or what the physics allows. Helping the block pass is not a
reason.

**Conditions:** 1.8 V, Vcm 0.9 V, fs 1 MS/s, tone amplitude A = 0.5 V (1 Vpp) at about 0.45 fs,
so w = 2π·0.45 MHz = 2.83e6 rad/s.
**Drawn sizes:** Cs = 4 × 2 fF/um² × (15.15 um)² = 1.836 pF. Cb = 4 × 2 fF/um² × (4.15 um)² = 137.8 fF.
The switch is 2 × 2.5/0.15 um nfet_01v8 with its body on VSS.
**Device data:** from my own scratch runs in `/tmp/milestone/` (not in the kit). They use sky130.lib.spice
tt/ss/ff with hsa and one thread:
- a .dc of the switch at a constant Vgs = 1.613 V (the tracking value at Vcm, tt) for vin 0.4..1.4 V;
- a 1 MHz .ac of the switch's gate-to-drain capacitance, gate stepped from VSS up to vin + 1.613 V;
- a 1 MHz .ac of th_boot held in track, with Y biased through 1 GΩ;
- short transients of th_boot with VIN held at DC, used only to check the hand models.

The model's nfet has toxe = 4.148 nm, so Cox = 8.33 fF/um² and W·L·Cox = 6.24 fF. The model's
cgdo is 0.245 fF/um, which gives 1.23 fF on each side of the 5 um switch.
"Measured" below always means measured on the schematic by the kit, in the order tt/ss/ff.

| from the .dc at Vgs 1.613 V | tt | ss | ff |
|---|---|---|---|
| Vth at vin 0.4 / 0.9 / 1.4 V | 0.801 / 0.860 / 0.902 | 0.833 / 0.898 / 0.945 | 0.767 / 0.818 / 0.854 |
| R = R0 + r1 v + r2 v² (v = vin − Vcm, cubic fit) | 195.4 Ω, 18.7 Ω/V, −6.0 Ω/V² | 223.9, 27.3, −6.8 | 170.0, 11.6, −5.0 |
| dR/dVgs at Vcm | −171 Ω/V | −212 | −138 |

## 1. SFDR ≥ 66 dB

**Charge injection.** At turn-off the drain side (VOUT) takes half of the channel charge (Ward-Dutton
split at Vds = 0, which holds for fast edges). It also takes the overlap charge over the whole gate
swing, from vin + Vgs down to 0.
- The channel charge is Qch = W·L·Cox·(Vgs − Vth) = 6.24 fF × 0.753 V = 4.7 fC. The model's intrinsic
  charge is 4.45 fC.
- The pedestal is ΔQ/Cs = ∫Cdg dVg / Cs = 5.32 fC / 1.836 pF = 2.90 mV at Vcm.
- As a check, a transient with VIN held at DC shows a pedestal of 2.85 mV.

Because the gate is boosted to a constant Vgs, ΔQ depends on the signal only through Vth(vin):
- The body-effect slope is dVth/dvin = 0.100 V/V. Together with the overlap term it gives
  c1 = 0.98 fF, which is a gain error of 5e-4 and no distortion.
- The curvature of Vth is −0.034 V/V², which gives c2 = 0.087 fF/V.
- HD2 = c2·A/(2Cs) = 1.2e-5, i.e. **−98.5 dB**. The cubic term gives HD3 = c3·A²/(4Cs) at −121 dB.

**Track-phase R(vin)** (lecture 6). Vgs also falls by 31 mV per volt of input (section 4). This adds
dR/dVgs × 0.031 to r1, so r1 = 24.0 / 33.8 / 15.9 Ω/V.
- HD2 = C·A·w·r1/2 = 1.836p × 0.5 × 2.83e6 × 24.0 / 2 = 3.1e-5, i.e. **−90.1 / −87.1 / −93.7 dB**.
- HD3 = C·A²·w·r2/4 is about −114 dB.

**Total.** The R term goes as v·dv/dt, which is sin 2wt; the injection term goes as v², which is
cos 2wt. The two are in quadrature, so their powers add: HD2 = **−89.5 / −86.8 / −92.6 dB**.
- Hand SFDR: 89.5 / 86.8 / 92.6 dB.
- Measured: 88.6 / 86.3 / 91.4 dB. The ideal reference reads 123 dB, which is the solver floor.
- The corner ordering (ss worst) matches, because ss has the largest r1.

**Verdict: 66 dB confirmed.** It is the client's linearity target. The physics allows about 87 dB at
ss, so nothing here argues for moving it.

## 2. SNR ≥ 73 dB

- The held sample carries kT/C: sqrt(1.381e-23 × 300 / 1.836e-12) = 47.5 uV rms.
- Against a 0.354 V rms tone, SNR = 20·log(0.354/47.5e-6) = **77.4 dB**.
- The BSIM channel noise of the triode switch integrates to 43.3 uV at VOUT in .noise, slightly under
  kT/C. That corresponds to 78.2 dB.
- Measured: 77.9 / 78.2 / 78.2 dB. The ideal reference reads 77.5 dB.
- Reaching 73 dB needs Cs ≥ kT/(0.354/10^3.65)² = 0.66 pF. The drawn Cs is 2.8 times that, a 4.4 dB
  margin.

**Verdict: 73 dB confirmed.** It sits 4.4 dB under what kT/C allows with the drawn Cs. Raising the
limit would leave no margin against physics, and there is no reason to lower it.

## 3. Track bandwidth ≥ 10 MHz

- f = 1/(2π·R0·Cs) = 1/(2π × 195.4 × 1.836p) = **444 / 387 / 510 MHz**.
- Measured: 442 / 387 / 507 MHz. The ideal reference (100 Ω) reads 864 MHz.

**What the system needs:**
- **Linear settling.** At 0.45 fs, successive samples differ by almost the full 1 V. The track window
  is about 495 ns. Settling a 1 V step below the kT/C noise takes ln(1/47.5e-6) = 10 τ, so τ ≤ 50 ns,
  which is f ≥ 3.2 MHz. By this measure 10 MHz is enough. But this error is a linear memory term (gain
  and phase), not a spur.
- **Distortion.** The spur comes from R(vin). Written in τ, lecture 6 reads HD2 = A·w·τ·(r1/R0)/2.
  - For this block, with the body on VSS, r1/R0 is about η/Vov. From the .dc, r1/R0 = 0.096 / 0.122 /
    0.068 per volt from the body effect alone, and 0.12 / 0.15 / 0.094 per volt with the Vgs slope.
  - A switch at exactly 10 MHz therefore gives HD2 = −57 / −55 / −60 dB, about 10 dB short of the
    66 dB SFDR row.
  - Keeping HD2 under −66 dB needs 28 / 34 / 21 MHz (22 / 27 / 15 MHz from the body effect alone).

**Verdict: revised to 20 MHz (2x).** The SFDR row needs more than 10 MHz from this block's kind of
switch, and 20 MHz is the largest move the rule allows (HD2 at 20 MHz: −63 / −61 / −66 dB). The block
has a 20x margin either way.

## 4. Gate-source variation ≤ 50 mV

**Charge sharing.** In hold, Cb is charged to VDD while G sits at VSS. In track, Y+G is one floating node:
Vgs = [(Cb+Cy)·VDD − (Cp+Cy)·vin − Q0]/(Cb+Cl). Here Cl is the gate-node load and Cp is the part of it
that is not bootstrapped. In the schematic Cy is 0, because ad/as are not given and no well is drawn.

- **Total load.** The .ac (current into G) reads Cb + Cl = 152.3 fF, so Cl = 14.5 fF. Most of it
  rides on vin: the switch's and XM11's channels, and XM9.
- **Track-phase Cp.** The .ac from VIN reads dVgs/dvin = 11.7 / 11.3 / 12.3 mV/V, so Cp = 1.8 fF.
  That is the overlaps of XM3 and XM7 plus the switch's own body effect on its gate charge.
- **Hold-phase term.** At VSS, the gate's overlap charge to VIN and VOUT is −Cov·vin
  (2.46 fF for the switch, 0.49 fF for XM11). This adds 2.95/152.3 = 19.4 mV/V.
- **Hand result.** Cp,eff = 4.7 fF, and the variation is Cp,eff/(Cb+Cl) = **31 mV** across the 1 V
  range. A transient with VIN held at DC, from 0.4 to 1.4 V, reads 32.6 / 31.1 / 36.0 mV.
- **Measured (sine):** 23.9 / 22.6 / 25.6 mV. With a sine, the hold-phase term takes vin at the start
  of the track phase, so the two terms are partly out of phase.
- **Gate voltage.** The hand estimate is Vgs ≈ VDD·Cb/(Cb+Cl) = 1.63 V; the tracking value measured at
  Vcm (tt) is 1.613 V.

**Why 50 mV.**
- 50 mV over Vov = 0.75 V is a 6.6% change in Ron across the range, so it adds r1 = 0.066·R0 per volt.
- Then HD2 = A·w·τ·0.066/2. At this block's 0.36 ns that is −95.5 dB. At the 20 MHz limit it is
  −68.6 dB, which still holds 66 dB. At 10 MHz it would be −62.5 dB.
- Through injection, Cdg·ΔVgs/Cs = 3.76 fF × 50 mV / 1.836 pF = 0.1 mV, which is linear and only a gain
  error.

**Cb/10 fault.** Cb = 13.8 fF is now smaller than Cl.
- Vgs falls to about 1.8 × 13.8/28.3 = 0.88 V at Vcm. The transient reads 0.893 V (tt).
- Cp,eff is now a sixth of the node (4.7/28.3), and Vth rises 0.1 V/V. The DC transient reads
  Vgs = 1.165 / 0.893 / 0.793 V at vin 0.4 / 0.9 / 1.4 V, about a third of the input range.
- At the top, Vth(1.4 V) = 0.90 V, so the overdrive is −0.11 V. The switch is below threshold and does
  not track.
- Measured Vgs p-p: 322 / 265 / 388 mV. Measured SFDR: 39 / 33 / 44 dB. Both rows catch it.

**Gate-on-VDD fault** (which is th_plain). Vgs = 1.8 − vin meets Vth(vin) at vin ≈ 0.94 V (tt) and
0.90 V (ss), so the switch is off over the upper half of the swing. SFDR is about 13 dB at ss, against
12.8 dB for th_plain.

**Verdict: 50 mV confirmed.** It is the variation that keeps a switch at the bandwidth limit inside
66 dB.

## 5. Ripple rejection ≥ 34 dB

How VDD reaches the held sample:
1. **Cb refresh.** Cb is refreshed to VDD in hold, so the next track's Vgs moves by
   Cb/(Cb+Cl) = 0.905 of ΔVDD, i.e. 45.2 mV per 50 mV. The DC transient at VDD ± 25 mV reads 44.9 mV.
   - The held charge then moves by Cdg(track)·ΔVgs. Cdg is 3.76 fF: 2.53 fF is half the channel and
     1.23 fF is overlap.
   - ΔVout = 3.76f × 45.2 mV / 1.836p = 92.6 uV, so the rejection is 20·log(50 mV/92.6 uV) =
     **54.6 dB**.
2. **Overlaps in track.** VDD reaches the floating gate through the overlaps of XM3 and XM7 at
   3.2 mV/V (.ac), which is negligible.
3. **Hold.** In hold, G is held at VSS through XM7/XM4, and Cs and the body sit on VSS, so the schematic
   has no VDD path to the held node.
4. **Edge timing.** The inverters' and XM7's edges shift by a few ps per 50 mV. Against an input slope
   of up to 1.4 V/us that is about 10 uV, which is the 1 to 1.5 dB between the hand figure and the
   measurement.

Measured: 53.1 / 52.9 / 53.6 dB. The static transient reads 55.3 dB.

**What the system needs.** The mission's environment is a 50 mVpp square from the microcontroller.
- At 34 dB, that leaves 1.0 mV p-p on the held samples.
- Its fundamental, (4/π)·0.5 mV, is a spur at **−57.9 dBc** against the 1 Vpp tone. That is 8 dB worse
  than the SFDR row.
- Matching 66 dBc would need 42 dB.

**Verdict: revised to 40 dB (6 dB).** This is the largest allowed move (spur −63.9 dBc), and the
block's physics gives 54 dB. If the client's core is quiet while the block samples, 34 dB can stand;
the lead should confirm.

## 6. Supply current ≤ 50 uA

Charge drawn from VDD each period, I = Q·fs:

| item | charge per period |
|---|---|
| Cb refresh: Cb·(VDD − Vgs) = 137.8f × 0.187 | 25.8 fC |
| The two inverters' loads, CKB (XI2, XM12, XM4 gates) and CK (XM5, XM10): C·V = 12 fF × 1.8 V | 22 fC |
| Node P: 4 fF × (VDD − vin) | 3.6 fC |
| **Total, at 1 MHz** | **≈ 52 fC → 52 nA** |

The Vin source, not VDD, charges X and Cs. Measured: 58 / 56 / 68 nA (my DC transients: 56 to 60 nA, tt).

**Verdict: 50 uA confirmed.** It is the client's budget, and the block uses about 1/900 of it. Even a
tenfold rise from extraction parasitics would stay far inside, and physics gives no reason to move it.

## Summary

| row | brief | limit in force | verdict | one-line reason | hand estimate | measured tt/ss/ff (sch) |
|---|---|---|---|---|---|---|
| sfdr | 66 dB | 66 dB | confirmed | client's linearity; physics allows ~87 dB at ss | 89.5 / 86.8 / 92.6 dB | 88.6 / 86.3 / 91.4 dB |
| snr | 73 dB | 73 dB | confirmed | kT/C of the drawn 1.836 pF allows 77.4 dB | 77.4 dB (78.2 with .noise's 43.3 uV) | 77.9 / 78.2 / 78.2 dB |
| bw | 10 MHz | 20 MHz | revised (2x) | R(vin) with r1/R0 ≈ 0.1/V (body effect) needs > 20 MHz for 66 dB; 10 MHz gives HD2 ≈ −57 dB | 444 / 387 / 510 MHz | 442 / 387 / 507 MHz |
| vgs | 50 mV | 50 mV | confirmed | 50 mV = 6.6% of Ron, i.e. HD2 −69 dB at the 20 MHz limit | 31 mV (Cp,eff 4.7 fF of 152 fF) | 23.9 / 22.6 / 25.6 mV |
| ripple | 34 dB | 40 dB | revised (6 dB) | 34 dB leaves a −58 dBc spur from the 50 mVpp square, against SFDR 66 | 54.6 dB | 53.1 / 52.9 / 53.6 dB |
| idd | 50 uA | 50 uA | confirmed | client's budget; the block draws C·V·f ≈ 52 nA | 52 nA | 58 / 56 / 68 nA |
