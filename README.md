# idealgap-scbench

A Tcl kit that designs and proves switched-capacitor front-end blocks on SKY130 (sky130A), and shows,
row by row, how far each block falls short of an ideal switch and an ideal capacitor.

## Two commands

On a fresh machine with the tools below and `PDK_ROOT` pointing at the folder that holds sky130A
(`.ci/run` installs the Debian packages first, and takes `/opt/pdk` when `PDK_ROOT` is unset):

    make          # the main job on the default block th_plain: GDS, DRC, layout rule, LVS, PEX,
                  # short-form benches at tt/ss/ff on schematic and extracted netlists, report, gate
    make test     # the same, then every test; ends with `N passed, N failed`

CI runs `.ci/run`: `apt-get update`, `apt-get install tcllib python3-numpy make`, a `nokit:` line and a stop
if ngspice, magic, netgen, klayout or `$PDK_ROOT/sky130A` is missing, then `make test`.

## What is where

| folder | holds |
|---|---|
| `spec/` | the mission's table (`rows.tsv`: sense, brief's figure, limit in force, unit, binding/stretch), conditions (clock, Vcm, VDD, tone), corners, views, blocks, and `unmet.tsv`, the one list of binding figures not yet met |
| `cells/` | one cell per file: `<cell>.spice` schematic and `<cell>.tcl` Magic layout script, drawn by hand |
| `benches/` | ngspice deck templates (`tran`, `ac`, `step`), the ideal reference `th_ideal.spice`, bench counts (`settings.tsv`) |
| `kit/` | the Tcl kit: `scbench.tcl` (the command), spec reader, deck writer, run pool, coherent FFT, gate, report, layout drivers; `kit/magic/` runs inside Magic |
| `checker/` | `recheck.py`: numpy re-reads every raw waveform and recomputes each figure by its own route |
| `tests/` | tcltest files, `all.tcl`; `cases/` inputs the project wrote, `fixtures/` files from elsewhere |
| `build/` | everything the flow makes (GDS, extraction, runs, reports); never committed |

## Make targets

`gds drc rule lvs pex sim report gate recheck signoff test unmet clean`; `BLOCK=th_plain` by default.
`JOBS=N` caps the ngspice workers (default `nproc`), one thread and one folder a run.

## Blocks

- `th_plain` (reference): lecture 6's plain NMOS switch (5 um nfet_01v8 with end dummies, in a deep n-well
  with its guard ring) on a 2x2 common-centroid MiM sampling capacitor with a ring of dummy units (1.84 pF),
  gate driven from CLK through two clock inverters. Tracks while CLK is high. Measured on the central block's
  rows; gates nothing.
- `th_boot` (central, planned): the bootstrapped track-and-hold. All its binding rows stand in
  `spec/unmet.tsv` until it is built.

Pins of every track-and-hold: `VDD VSS CLK VIN VOUT`.

## Sign-off, as the kit runs it

- DRC: Magic `drc(full)` and KLayout's `sky130A_mr.drc` with FEOL, BEOL and off-grid on, every cell; 0 or fail.
- Layout rule (`kit/magic/rule.tcl`, Magic Tcl): every instance of a cell named `sw_*` lies inside a deep
  n-well, with an nwell wall and an n-tap wall of the guard ring beside each of its edges.
- LVS: Magic extraction and netgen, the block and each cell with a schematic; a pass needs a unique match,
  no property error, every pin matched and the extracted pin order of the schematic.
- PEX: Magic's flat extraction with all coupling capacitance; the parasitic capacitance Magic adds between
  the two plates of a MiM unit, on top of the device itself, is taken out (`kit/pex.tcl` says why and how much).
- Every figure is read again by `checker/recheck.py` (numpy on the raw waveforms; the step response against
  `.ac`; KLayout's area against Magic's).
- Planted faults (`tests/cases/faults.tsv`) must each be caught by their check.

## Tools and kit

Tcl 8.6 with tcllib, ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 with `sky130A_mr.drc`, sky130A under
`$PDK_ROOT` (device models from `libs.tech/combined/sky130.lib.spice`). numpy serves only the checker.
An unknown kit (`PDK` other than sky130A) or a missing one stops with `nokit: ...`.
