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
if ngspice, magic, netgen, klayout or `$PDK_ROOT/sky130A` is missing, then `make test`, then it prints
`build/report/report.md`.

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

`gds drc rule lvs pex sim results recheck report gate signoff test unmet clean`; `BLOCK=th_plain` by default.
Every stage first checks that `BLOCK` is known and built (`scbench check`): an unknown or planned block stops
there with one line, before any layout or bench runs. `JOBS=N` caps the workers (default `nproc`): ngspice runs,
one thread and one folder a run, and the DRC decks, one cell a worker.

`make signoff` runs drc, rule and lvs, then `sim` (which needs `pex`), `results` (the current plan's figures into
`results.tsv`), `recheck` (numpy), `report` (`report.md`, written whether the recheck passed or not) and `gate`.

## Where outputs land, and how long they take

Everything goes under `BUILD` (default `build/`, never committed; `make BUILD=/tmp/x` moves it):
`gds/` and `mag/` (layout), `drc/` (`summary.tsv`, per-cell listings), `rule/`, `lvs/` (`summary.tsv`, netgen
reports), `pex/` (extracted netlist, `<block>.mim.tsv`: what was taken out of the MiM double count),
`runs/<block>/<view>/<corner>/<bench>/` (deck, log, raw waveform, `result.tsv`), `report/` (`results.tsv`,
`recheck.txt`, `report.md`), `faults/` and `tests/` (what the tests build). `report.md` holds the conditions
(tone in Hz and as k/N, N, amplitude, Vcm, VDD, temperature, form, tool versions, commit), the sign-off status
(DRC counts per cell and deck, layout rule, LVS, recheck) and each row beside the ideal reference with the gap:
a difference in dB for dB rows, a ratio otherwise. `.ci/run` prints it at the end.

Measured on this machine (8 cores): `make` (sign-off of th_plain, 21 ngspice runs) about 30 s; `make test`
about 80 s. Pinned to 2 cores: `make` about 45 s (drc 11 s, sim 30 s), `make test` 2 min 6 s.

`FORM=long make ...` runs the long form of every bench (`benches/settings.tsv`, column `long`): 256 held
samples instead of 64 after 8 settling periods instead of 4, harmonics to the 7th, 100 .ac points a decade;
the same reltol and step limits. The short form is what CI and `make` run.

`SPEC=dir` hands the kit another specification folder (the tests use it for broken copies). Every table of
`spec/` is checked when it is loaded: numbers where numbers belong, senses min or max, no row, corner or view
twice, each corner a section of the model library (before any deck is written), pins in the shared order;
each refusal is one line naming file, line and field.

## Blocks

- `th_plain` (reference): lecture 6's plain NMOS switch (5 um nfet_01v8 with end dummies, in a deep n-well
  with its guard ring) on a 2x2 common-centroid MiM sampling capacitor with a ring of dummy units (1.84 pF),
  gate driven from CLK through two clock inverters. Tracks while CLK is high. Measured on the central block's
  rows; gates nothing.
- `th_boot` (central, planned): the bootstrapped track-and-hold. All its binding rows stand in
  `spec/unmet.tsv` until it is built.

Pins of every track-and-hold: `VDD VSS CLK VIN VOUT`.

## Sign-off, as the kit runs it

- DRC: Magic `drc(full)` and KLayout's `sky130A_mr.drc` with FEOL, BEOL and off-grid on, every cell, cells side
  by side; 0 or fail. A count that does not read as a number, or a truncated report, is a tool error, never 0.
- Layout rule (`kit/magic/rule.tcl`, Magic Tcl, on an exact flat copy of the block): for every instance of a
  cell named `sw_*`, the deep n-well covers every point of the switch; each of the four guard-ring walls beside
  it carries nwell, n-tap diffusion, n-tap contacts, li, li-to-m1 contacts and m1, each unbroken along the
  switch's whole span on that side; and the n-tap of each wall and the deep n-well under the switch are on the
  net of the top cell's `VDD` label (Magic's net selection, the extractor's own connectivity; a guard ring holds
  no device, so netgen cannot check it).
- LVS: Magic extraction and netgen, the block and each cell with a schematic; a pass needs a unique match,
  no property error, every pin matched and the extracted pin order of the schematic. A failure says which:
  `topology of CELL: ...`, `property errors in CELL: ...` or `pins of CELL: ...`.
- PEX: Magic's flat extraction with all coupling capacitance. Magic also couples each MiM unit's m4 to its own
  bottom plate through the top plate, which the cap_mim_m3_1 device already is: per unit, the figure Magic
  extracts for the lone `mim_unit` cell (18.98 fF for 15x15 um) is taken out between the two plate nets, and the
  rest (the VOUT trunk's real coupling, 18.1 fF on th_plain) is kept; `kit/pex.tcl` says why and how much.
- Every figure is read again by `checker/recheck.py`: numpy on the raw waveforms, with the record window and
  sample instants from the deck and the clock edges from the waveform (each instant at least 10% of a period
  from both edges); the step response against `.ac`; KLayout's area against Magic's. It builds the plan from
  `spec/` itself and fails on a figure missing, extra or given twice. SFDR is reported as measured and flagged
  where it is past the solver's floor (100 dB).
- Planted faults (`tests/cases/faults.tsv`: block, knobs or a Magic Tcl edit, check, expected verdict, the
  reason's glob) must each be caught by their check for the reason named; a fault at a limit (a spacing,
  the deep n-well's edge, the ring's metal, a device width) has a twin just inside it that must pass. `make test` prints the failure lines they cause marked `(planted ..., expected)`.

## Tools and kit

Tcl 8.6 with tcllib, ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 with `sky130A_mr.drc`, sky130A under
`$PDK_ROOT` (device models from `libs.tech/combined/sky130.lib.spice`). numpy serves only the checker.
An unknown kit (`PDK` other than sky130A) or a missing one stops with `nokit: ...`.
