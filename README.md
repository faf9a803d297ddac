# idealgap-scbench

A Tcl kit that designs and proves switched-capacitor front-end blocks on SKY130 (sky130A), and shows,
row by row, how far each block falls short of an ideal switch and an ideal capacitor.

## Two commands

On a fresh machine with the tools below and `PDK_ROOT` pointing at the folder that holds sky130A
(`.ci/run` installs the Debian packages first, and takes `/opt/pdk` when `PDK_ROOT` is unset):

    make          # the main job on the central block, th_boot: GDS, DRC (both decks), layout rule, LVS, PEX,
                  # the short-form benches at tt/ss/ff and the passives' corners hh/ll on its schematic
                  # and its extraction and on the ideal reference; numpy recheck, report, gate
    make test     # signs off every block (th_plain, the reference, too), then every test; ends with
                  # `N passed, N failed`

CI runs `.ci/run` with `CORNERS=short`, each block family's short form (`spec/families.tsv`): for the
track-and-holds the specification's minimum, tt, ss and ff (the typical corner and two extremes; the resistor and
capacitor corners hh and ll, whose rows gate as every corner's do, run by `make test` or `make signoff` without it:
every corner on 2 cores would take CI past its time), for the amplifiers every corner of `spec/amp/corners.tsv`
(the five fet corners at 27 C and 1.8 V and each row's worst point of the grid): `apt-get update`, `apt-get install
tcllib make coreutils gnuplot-nox`; then numpy and KLayout's Python module (`klayout.db`) into the interpreter the kit
calls (`PYTHON` when set, else the first `python3` on PATH), by that interpreter's own pip where it cannot import them,
and `PYTHON` set to its full path for every stage; a `nokit:` line and a stop if tclsh (with tcltest), ngspice,
magic, netgen, klayout, gnuplot or `$PDK_ROOT/sky130A` is missing, the one list (below), then `make test`, then it
prints `build/report/report.md` (which ends with the one list again), and last the tests' count `N passed, N failed`
again, so that it is CI's last line (`0 passed, 1 failed` when `make test` never reached the tests).

CI's time is a benchmark, not a test: `make citime` (`studies/ci_time.tcl`; `CITIME='-cores 0,1'`) clones HEAD into
`BUILD/studies/ci_time/`, runs `.ci/run` there with `CI=true` and an empty HOME pinned by `taskset` to two cores, and
appends a line to `studies/ci_time.tsv` (commit, day, cores, wall seconds, `make test`'s seconds, the count, the exit
status), which is committed. `tests/ledger.test` holds its newest line: two cores, under 3600 s, green, and of a
commit in HEAD's history.

## The one list: what is not yet built or met

`spec/requirements.tsv` is the ledger of requirements: one line for each requirement of the mission, in its words (the
mission is `../shared/mission.md`, beside the repository, with the lectures it rests on in `../shared/seeds/`),
and for the reference block and the stress row, which the kit adds: each cell and the central block, each
binding row at each corner and view, each model bench, Monte Carlo, the datasheet, each planted fault with
the rows or checks that must catch it, the neighbour and next-release blocks. Each line says `met`, `not met`
(with its best measured figure), `not built` or `out of reach`, and names the tests that prove it (`gate` for
a binding figure). **The one list is every line that is not `met`.** Read it with

    make unmet        # or: tclsh kit/scbench.tcl unmet

CI prints it first, and `build/report/report.md` ends with it. It is empty only when the whole specification is
built and met; today it is not (the SC integrator's ripple rejection, the integrator's and the OTA's layouts, the next release's blocks). `make test` fails when a line that says built names a test that does not exist, did not run
or did not pass, when a planted fault's line says `met` and the fault is not caught (or says `not met` and it is),
when a binding figure's line disagrees with this run's figure, and when an item of the specification has no line
(`tests/ledger.test` holds the ledger against the specification's items written in the test).

`make release` refuses while the list holds a line, printing it. With the list empty it takes only this
commit's evidence (a `report.md` written at HEAD with no uncommitted change, and the gate holding on its
results) and copies the report (and the datasheets, once there are any) into `BUILD/release/<commit>/`;
nothing is pushed or tagged. It also appends the release to `spec/releases.tsv` (commit, day, what it carries), to
be committed with it: from the first line there on, a miss fails CI (`tests/ledger.test`, `ledger-released`: every
line of the one list then fails the test), where before it the list is printed and gates only the release.

## Datasheets

`make datasheet` signs off the blocks of the run, then writes `BUILD/datasheet/<block>.md` for each (kit/datasheet.tcl;
a family with a form of its own, `datasheet/<family>.tcl`, writes that instead: the amplifiers' below):
the block's description and pins; a first table of each row's limit beside the mission's figure, the ideal reference,
min / typical / max over the corners on each view, the gap of each step and the margin at the worst figure over both views and every corner, naming its view and corner; the
operating conditions, tool versions and commit (report.md's); the sign-off of each step (DRC per deck over the
block's cells, layout rule, LVS, PEX, the numpy recheck); each corner's table; the Monte Carlo yield of each row
with its 95% lower bound and the worst draw's rerun command when `BUILD/report/mc.tsv` is there ("No Monte Carlo
in this run" when it is not); for th_boot, the switch model's section when `BUILD/report/models.tsv` is there (`make
models`; "No model benches in this run" when it is not): the fit R(v) and R(v, i) at each corner, HD3 at (A, C) and
(A/2, 4C) by the lecture, the extended model and the FFT of both records, the trade-off's deltas, droop and claim,
and the study points; `tests/models.test` holds the committed section against the figures it ran; and its plots, each drawn from a data file the kit writes beside it in
`BUILD/datasheet/<block>/`: the held-sample spectrum at the worst corner of SFDR, extracted, beside the ideal's, the
tone and each harmonic's folded bin marked (the kit's FFT of the run's `samples.tsv`); the switch's Vgs across the
input range over the track phases at each corner (read from the `vramp` run's raw waveform; th_boot only, th_plain's
gate has no probe); the track-mode `.ac` magnitude of each corner and the ideal with the -3 dB points (the `ac` run's
raw waveform); a histogram a row from `mc.tsv`; the gap chart (each row at ideal, schematic and extracted); and the
layout rendered from the GDS by KLayout's Python module with the cells named. gnuplot (Debian `gnuplot-nox`) draws
from `datasheet/*.gp`, KLayout from `datasheet/layout.py`; every figure comes from `results.tsv`, the waveforms, the
netlists, the GDS or `mc.tsv`, none is typed in (`datasheet/` holds only words: descriptions, pins, row names).

`make datasheet-commit` does the same for every signed-off block (th_boot and th_plain, as `make test` covers them),
copies each `<block>.md`, its PNGs and `figures.tsv` (every figure it states) into `datasheets/`, the committed
datasheets, and the table below into this README. `tests/datasheet.test` regenerates them on every `make test`
and fails when a committed datasheet's figure differs from this run's beyond `checker/recheck.py`'s `TOL`, when its
tables are not the ones its figures give, when a plot is missing or empty, and when the spectrum's data file does
not hold the held samples of the raw waveform it names (each bin, the tone bin and SFDR against `results.tsv`).

Measured on this machine at `JOBS=2`: `make datasheet` after a sign-off 28 s (the sign-off's stages again, DRC 20 s of
it; the datasheet itself 1.7 s), `make datasheet-commit` 34 to 43 s for both blocks; from an empty build, add the
sign-off (about 4.5 min for th_boot). The committed PNGs come to about 330 KB for both blocks.

The first table of [th_boot's datasheet](datasheets/th_boot.md) ([th_plain's](datasheets/th_plain.md)):

<!-- datasheet table: generated by make datasheet-commit from datasheets/th_boot.md; do not edit -->
| row | limit (mission) | ideal | sch min / tt / max | pex min / tt / max | gap ideal→sch | gap sch→pex | margin (worst view and corner) | verdict |
|---|---|---|---|---|---|---|---|---|
| sfdr: SFDR, 1 Vpp near 0.45 fs | min 66.0 dB (mission 66.0 dB) | 123.0 dB † | 74.9 dB / 77.0 dB / 78.1 dB | 74.7 dB / 76.5 dB / 77.6 dB | -48.07 dB .. -44.93 dB | -0.56 dB .. -0.19 dB | +8.75 dB (pex ss) | pass |
| snr: SNR, kT/C noise | min 73.0 dB (mission 73.0 dB) | 77.8 dB | 77.2 dB / 77.8 dB / 78.3 dB | 77.3 dB / 77.8 dB / 78.4 dB | -0.58 dB .. +0.53 dB | +0.04 dB .. +0.10 dB | +4.20 dB (sch ll) | pass |
| bw: track bandwidth (-3 dB) | min 20 MHz (mission 10 MHz) | 864 MHz | 393 MHz / 449 MHz / 513 MHz | 376 MHz / 431 MHz / 495 MHz | x0.454 .. x0.594 | x0.955 .. x0.966 | x18.8 (pex ss) | pass |
| vgs: switch Vgs variation over the input range | max 50 mV (mission 50 mV) | 0 V | 7.05 mV / 8.98 mV / 13.9 mV | 21.7 mV / 24.2 mV / 28.3 mV | -13.9 mV .. -7.05 mV | -17 mV .. -12.6 mV | +21.7 mV (pex ff) | pass |
| ripple: ripple rejection, square on VDD | min 40.0 dB (mission 34.0 dB) | 214.0 dB † | 54.2 dB / 54.9 dB / 55.5 dB | 53.2 dB / 54.1 dB / 54.9 dB | -159.82 dB .. -158.49 dB | -1.03 dB .. -0.61 dB | +13.23 dB (pex ss) | pass |
| idd: supply current | max 50 uA (mission 50 uA) | 0 A | 188 nA / 208 nA / 230 nA | 260 nA / 280 nA / 303 nA | -230 nA .. -188 nA | -73.6 nA .. -71.3 nA | +49.7 uA (pex hh) | pass |
| stress: device stress, largest terminal voltage | max 1.98 V (mission -), stretch | 0 V | 1.92 V / 1.93 V / 1.95 V | 1.88 V / 1.89 V / 1.89 V | -1.95 V .. -1.92 V | +39.1 mV .. +57.3 mV | +33.7 mV (sch ss) | pass |
| area: layout area | max - (mission -), stretch | - | - | 7954 um2 (layout) | - | - | - | - |
<!-- end of datasheet table -->

## What is where

| folder | holds |
|---|---|
| `spec/` | the block families (`families.tsv`: each family's folder, pins, ideal reference, the conditions it needs and CI's short-form corners; the amplifiers' tables in `spec/amp/`, the SC integrators' in `spec/sci/` with their element views `elements.tsv`), the mission's table (`rows.tsv`: sense, the mission's figure, limit in force, unit, binding/stretch), conditions (clock, Vcm, VDD, tone), corners (`corners.tsv`: each with its library section and its Monte Carlo section), views, blocks, a user's own blocks (`user_blocks.tsv`), the Monte Carlo's typical and extreme corner, seeds and counts (`mc.tsv`), the model benches (`models.tsv`, `model_blocks.tsv`) and the trade-off's three attempts (`tradeoff_attempts.tsv`), and `requirements.tsv`, the ledger of requirements whose lines not met are the one list (below) |
| `cells/` | one cell per file: `<cell>.spice` schematic and `<cell>.tcl` Magic layout script, drawn by hand; `rules.tsv`, the design rules the scripts draw to, one rule a line (read by `::draw::r NAME`). The build order comes from the scripts: a cell is built after every cell it places (`::draw::place NAME`) or reads (`::cell::NAME::`), so a new cell is a new file |
| `benches/` | one bench = two files sharing its name: `NAME.cir` (the ngspice deck, `@FIELD@`s filled by the kit) and `NAME.tcl` (what it fills in, `deck`, and what it measures, `parse`): `tran`, `snr`, `ac`, `step`, `ripple`, `vramp`, and the model benches `noise_fit`, `rfit` and `hd` (the tests run them, no row); the amplifiers' `loopgain`, `openloop`, `slew`, `noise` and `dc`, their second simulations `follower` and `olsweep`, and their ideal `amp_ideal.spice`; the SC integrators' `sci_tran`, `sci_step`, `sci_loop`, `sci_snr`, `sci_ripple`, their second simulations `sci_dc` and `sci_cl`, and their ideal `sci_ideal.spice`; the Monte Carlo form of a bench where the plain deck holds two copies of the block (`ripple.mc.cir`, `snr.mc.cir`: one die a draw); the ideal reference `th_ideal.spice`; counts and solver settings (`settings.tsv`); the noise benches' windows (`noise_tol.tsv`); what a run of each bench costs (`costs.tsv`, the pool's order before a run has a time of its own) and what one Monte Carlo draw of each costs (`mc_costs.tsv`, the size of its chunks) |
| `kit/` | the Tcl kit: `scbench.tcl` (the command), spec reader, deck writer, run pool, coherent FFT, gate, report, layout drivers, the Monte Carlo (`mc.tcl`); `kit/magic/` runs inside Magic |
| `checker/` | `recheck.py`: numpy re-reads every raw waveform and recomputes each figure by its own route (`amp.py`: the amplifiers' routes; `sci.py`: the SC integrators'); `models.py`: the same for the model benches; `mc.py`: the same for every Monte Carlo draw that kept its waveforms |
| `tests/` | tcltest files, `all.tcl`; `cases/` inputs the project wrote, `fixtures/` files from elsewhere (each named in its README); nothing else but test code (`tests/ledger.test`, `tests-cases-home`) |
| `studies/` | design studies on a block's extraction, built on the kit's procs: `island_load.tcl` (th_boot's boosted node: its load by net pair and by cause, cross-checked by simulation), `cb_sweep.tcl` (Cb swept beside its tenth on netlist copies, with a ride capacitor and emulated layout cuts), `pvt.tcl` (th_boot's tran bench at hot fast-NMOS corners and VDD +-10%, beyond the specification); `mc_vary.tcl` (what a draw of the model library moves); `noise_seeds.tcl` (the noise benches' held-noise reading over seeds, at every corner and view: what `benches/noise_tol.tsv` is set from); `switch_current.tcl` (th_boot's switch alone by transient over A, C and the tone: the current's term in HD3 read a second way); `speed.tcl` and `mc_speed.tcl`, the benchmarks of the kit's `sim` against bare ngspice and of Monte Carlo draws in a loop against one process a draw; `sci_ripple.tcl`, sc_int's ripple row on the three recorded attempts of `spec/sci/ripple_attempts.tsv` (netlist variants in `studies/sci_ripple/`, `make sciripple`); `ci_time.tcl`, CI's wall time on two cores, recorded in `ci_time.tsv` (committed); outputs in `BUILD/studies/`, figures in `spec/milestone.md` |
| `datasheet/` | what the datasheets are drawn with: a family's own form when it has one (`amp.tcl`, with `amp_bode.gp`, `amp_step.gp`, `amp_swing.gp`, `amp_offset.gp`), the gnuplot scripts (`spectrum.gp`, `vgs.gp`, `ac.gp`, `hist.gp`, `gap.gp`), KLayout's `layout.py`, and the words (`blocks.tsv` descriptions, `pins.tsv`, `rows.tsv` row names) |
| `datasheets/` | the committed datasheets: `<block>.md`, `<block>/*.png` and `<block>/figures.tsv`, written by `make datasheet-commit` |
| `build/` | everything the flow makes (GDS, extraction, runs, reports); never committed |

## Make targets

`gds drc rule lvs pex sim results recheck report gate signoff test unmet release clean`, `datasheet` and
`datasheet-commit` (below), `models` and `tone`
(the model benches, below), `mc` (the Monte Carlo, below), `pvt` (each block of the run over its family's grid, the
amplifiers' above; with th_boot in the run also its study beyond the specification), three studies of
th_boot's extraction, `islandload`, `cbsweep` and `pvt` (`CBSWEEP='-cb "824 426" -ride 75 -full'`; `studies/cb_sweep.tcl` lists the options),
the studies `mcvary` (what a draw of the model library moves), `noiseseeds` (the noise benches' reading over
seeds: the spread the noise windows are set from) and `switchcurrent` (the switch's HD3 against the current it
carries, after `make models`; `SWITCHCURRENT='-corners tt,ss,ff'`), and the benchmarks `speed` (the kit's `sim` against
bare ngspice, below), `mcspeed` (Monte Carlo draws in a loop against one process a draw) and `citime` (CI on two cores,
above). Without `BLOCK` a target covers
the central block (`spec/blocks.tsv`, role `central`: th_boot), and `make test` every block with a schematic;
`BLOCK=th_plain` covers that one (`make BLOCK=th_plain sim` runs th_plain's benches on the views it has; several
blocks go separated by spaces). A block with a schematic only says so and skips the layout steps (`gds drc rule lvs
pex`); its extracted rows stand in the one list until its layout lands. `JOBS=N` caps the workers (default `nproc`):
ngspice runs, one thread and one folder a run, and the DRC decks, one cell a worker.

Bad input stops a run in one line before any stage: `make` has the kit check the whole run first (`scbench
preflight`, `kit/inputs.tcl`): `JOBS` a positive whole number, `BUILD` a path without spaces, `CORNERS` `short` or corners of the run's families' tables (`spec/corners.tsv`, `spec/amp/corners.tsv`), `make mc`'s `MC_DRAWS`,
`MC_VIEWS` and `MC_CORNERS`, every table of `spec/`, `benches/settings.tsv` (the tone coherent, below Nyquist, its
harmonics folding onto nothing) and `benches/noise_tol.tsv`, each `BLOCK`
known and not planned, the process kit, and the tools the goals need (`nokit: ngspice is not on PATH`; the same
for magic, netgen, klayout and the checker's python3 with numpy). The line names file, line and field where there is
one, and make adds its own `make: *** ... Error 1`; nothing is touched. A cell script's error names its file and line
(the trace stays in `BUILD/mag/build.log`). Stale evidence is refused the same way: `sim` takes no extracted netlist
older than its GDS (a failed `pex` leaves none), `results` no `result.tsv` older than its deck or netlist. The cases
are `tests/cases/bad_inputs.tsv`.

`make signoff` runs drc, rule and lvs, then `sim` (which needs `pex`), `results` (the current plan's figures into
`results.tsv`), `recheck` (numpy; `recheck.stamp` beside its verdict names the results and the plan it checked),
`report` (`report.md`, written whether the recheck passed or not) and `gate`. `report.md` gives the recheck's verdict
only when it was made on these results for this plan; otherwise it says the recheck was not run on these results,
and why.

## Where outputs land, and how long they take

Everything goes under `BUILD` (default `build/`, never committed; `make BUILD=/tmp/x` moves it):
`gds/` and `mag/` (layout), `drc/` (`summary.tsv`, per-cell listings), `rule/`, `lvs/` (`summary.tsv`, netgen
reports), `pex/` (extracted netlist, `<block>.mim.tsv`: what was taken out of the MiM double count),
`runs/<block>/<view>/<corner>/<bench>/` (deck, log, raw waveform, `result.tsv`; the snr runs' `noise.tsv`: C on VOUT, kT/C, `.noise`, held noise;
`inputs.tsv`, `inputs.sha256` and `time.tsv`, below), `report/` (`results.tsv`,
`recheck.txt`, `report.md`; the Monte Carlo's `mc.tsv`, `mc-yield.tsv`, `mc.md`), `mc/<block>/<view>/<corner>/<bench>/draws<first>-<last>/`
(a chunk of Monte Carlo draws: its deck, log and `draws.tsv`, and `d<seed>/` for each draw: its slice of the log,
its samples and, kept, its waveforms; `rerun<draw>/` for a draw run alone; a chunk whose inputs are unchanged is
reused as a run is, and a run of another count clears the chunks of the last), `datasheet/` (`<block>.md`, and in
`<block>/` each plot beside its data file and `figures.tsv`), `faults/` and `tests/` (what the tests build), and `models/fets-<tag>/`, the model library the decks load (`kit/pdk.tcl`,
`pdk::models_for`): `combined/` mirrors the PDK's `libs.tech/combined/`, every entry a symlink to the PDK's own
except `continuous/`, a folder of symlinks except `models_fet.spice`, which is the PDK's text with only the
`.subckt ... .ends` blocks of the fets the deck's netlist names (and any fet those blocks instantiate) and every line
outside a block kept; `<tag>` is the sorted fet names (`fets-nfet_01v8-pfet_01v8`, cut and hashed when long;
`fets-none` for a netlist with no fet); beside `combined/`, `<section>.lib` is the PDK's section line for line, each
include pointing at the mirror's file (the FET/RC corners' `FET-RC.lib` go there too). The mirror is built in a
temporary folder and renamed into place, so parallel processes never see half a tree; one already there is checked
on each use and built again if an entry is missing, a symlink is broken or the text differs. `report.md` holds the conditions
(tone in Hz and as k/N, N, amplitude, Vcm, VDD, temperature, form, tool versions, commit), the sign-off status
(DRC counts per cell and deck, layout rule, LVS, recheck) and each row beside the ideal reference with the gap
of each step, ideal to schematic and schematic to extracted, at the same corner: a difference in dB for dB
rows, a ratio for Hz, a difference in V or A otherwise; a step that makes the row worse reads negative. `.ci/run` prints it at the end.

Measured on this machine (8 cores, AMD EPYC; the figures before these were of an 8-core Xeon at 2.0 GHz, about
1.6 times slower a CI run), from an empty build, `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores
(`taskset -c 0,1`; `make citime`, recorded in `studies/ci_time.tsv`): at commit dbd2c4c (the SC integrator family and its block sc_int: its sign-off at tt, ss and ff on the schematic, each element view and the ideal, 91 ngspice runs; its 30 Monte Carlo draws, planted faults, numpy's routes, datasheet) 26 min 8 s, `make test` 1566 s, 1124 passed, 0 failed, the machine otherwise idle; at commit 5749fe8 (every row's second simulation,
the gates' edges, the switch's gate found in the circuit, each deck loading one section of the model library) 34 min
53 s, `make test` 2089 s, 978 passed, 0 failed, with the machine otherwise idle: the sign-off's runs th_plain 46.7 s (56
runs), th_boot 121.9 s (63), ota 69.0 s (66), CI's Monte Carlo 573 s. At commit 0ff145f (the same tests before decks
loaded one section) 3795 s of `make test`, while another build used four of the other cores; at b1c0dd8 45 min 48 s
and at 864d379 37 min 39 s, 697 passed. Earlier, while other jobs used some of the other 6: at commit 3ed4f5f (the amplifier family and its block
ota added) 35 min 54 s, `make test` 2151 s, 692 passed, 4 failed (three tests' expectations and a datasheet since
brought up to date); of it the amplifier's share: its sign-off runs 116 s (47 ngspice runs: every bench at the five
fet corners, each worst point of the grid with its own rows' benches, the ideal), tests/amp.test 74 s (make pvt on a
grid of two points, make mc of two draws, the refusals), its Monte Carlo with numpy over every draw 18 s, its planted
faults in the schematic and bench faults, and numpy's planted cases 11 s; at commit a3830a4 27 min 30 s, `make test` 1647 s,
586 passed; at 9b4b957 (the trade-off's extended model, before the tests shared their runs) 36 min 10 s, `make
test` 2167 s, 586 passed; at 49cdf07 (before both) 36 min, `make test` 2152 s, 570 passed. Where it goes, at
a3830a4: tests/mc.test 516 s (the Monte Carlo's 60 draws of every row, at tt and at ss on the extraction, then one
draw alone at each corner and `make mc` in a scratch build); the sign-off at tt, ss and ff 320 s; the schematic and
bench faults 197 s (the noise source's planted cases, each a run of the snr or noise_fit bench); byob.test 173 s;
models.test 111 s (26 ngspice runs: the trade-off at tt, ss and ff on the schematic and the model view, its study
point, the fits); drc.test 73 s; noise.test 50 s; numpy's planted DISAGREE cases 47 s; the planted layout faults
44 s; the rest under 35 s each. What made it cheaper: a test copies a run whose inputs (deck, .spiceinit, meta.tsv
and the hash of all they read) are those of a run already made, the sign-off's or an earlier test's, and parses the
copy itself (`tests/helpers.tcl`, `shared_put`); the planted layout faults are built and checked side by side, one
process each (`tests/fault_one.tcl`); the
step bench runs its clocked periods at the common 10 ns max step and only its 200 ns record at 20 ps (numpy's step
bandwidth moves 0.00..-0.05%). On the Xeon the same CI took 55 min 53 s to 58 min 29 s (commits 1d25b87 and
73061f5), and CI's own 2-core machine ran commit 73061f5 in 1479 s. CI runs each family's short form
(`CORNERS=short`: the track-and-holds' tt, ss and ff, the Monte Carlo on the extraction at tt and ss; every corner
of the amplifiers' table) and `make test` without it the rest. `make
mc` (500 draws at tt and each row's worst corner) took 5954 s on 6 workers beside other jobs, on the Xeon.
Each stage prints its wall time and `sim` the number of ngspice runs. `make` again with nothing changed: 12 s
on 8 cores (`sim th_boot: 0 of 42 ngspice runs to do (42 unchanged)`, sim stage 0.7 s; DRC, layout rule, LVS,
the recheck and the report run again). `make speed` at JOBS=8 (3 repeats, another worktree's test suite running
beside it, load average 1.65 at the start and about 7.5 during): the kit's sim of th_boot, all 42 runs forced,
33.3 / 31.7 / 38.3 s against bare ngspice by `xargs -P 8` 33.5 / 34.0 / 36.4 s, kit/bare 0.995 (median of 3;
0.995 on the sums): the kit's own work (decks, hashes, parse, about 1 s) is paid back by starting the longest
runs first.

Unchanged runs are not rerun. `sim` first makes each run's files in memory and hashes (sha256) everything the
run depends on: the deck as written (every setting, knob, corner, form and path is filled into it),
`.spiceinit`, `meta.tsv` (what the parse reads beside the log), the content of the netlist the deck includes and
of every file that one includes, recursively, the model library's path, section, size and mtime (and the content of the mirror's `models_fet.spice`, the one model file the kit writes), and the
ngspice binary's path, size and mtime. The run folder keeps the list (`inputs.tsv`) and its hash
(`inputs.sha256`); when ngspice ends, the pool writes `time.tsv` (wall time, exit code, the hash it ran). A
folder is reused only when it holds a finished run of the same hash: its deck, `.spiceinit` and `meta.tsv` as
written, its log, `result.tsv` (written only by a parse that succeeded), each file the deck writes, and a
`time.tsv` with exit 0 on that hash; every other folder is cleared (all but `time.tsv`), written and run.
So `make` twice in a row runs no ngspice the second time (`sim th_boot: 0 of 42 ngspice runs to do (42
unchanged)`), and a change reruns exactly the runs it touches: a cell's `.spice` the runs whose netlist includes
it, a setting of `benches/settings.tsv` the runs of the benches whose decks it enters, a corner that corner's
runs, a new extraction the `pex` runs if its netlist changed. A failed run is never reused. A reused run is
parsed again from its log (a fraction of a second for th_boot's 42), so a setting only the parse reads (a
tolerance) and the benches' parse code hold on it too. `RERUN=1 make sim` forces every run of the plan (`make
clean` removes the whole build). Not hashed: the files the model library itself includes (the PDK is
installed, not edited: after changing one, rerun with `RERUN=1`), and the tests' and studies' own runs, which
write their decks afresh (`bench::write`). `tests/cache.test` holds the reuse and each kind of rerun.

The pool starts the longest runs first, so the last runs to end are short ones: by each folder's last wall time
(`time.tsv`), else by its bench's cost in `benches/costs.tsv` (seconds on one thread, only the order counts).
`make speed` (`studies/speed.tcl`, a benchmark, not a test) times the kit's `sim` of th_boot, every run forced
(`RERUN=1`), against bare ngspice on copies of the same decks (`xargs -P JOBS` running `ngspice -b -o
ngspice.log deck.cir` in each folder), alternating which goes first, and prints kit/bare for each repeat,
their median and the ratio of the sums (`SPEED='-repeats 5'`).

Why a deck loads one section, not the library: ngspice 45 reads the include files of every section of a library named
by a `.lib` line, not only those of the section it loads. Measured on one core, a deck with one nfet_01v8, one
pfet_01v8 and `.op`: 6.5 s of CPU against `sky130.lib.spice` (its 19 sections); 0.37..0.42 s against section tt alone
with the whole `models_fet.spice`; 0.32..0.33 s against tt alone with `models_fet.spice` cut to the two fets; 7.1 s
against the whole library with the fets cut; i(vd) -4.67987e-05 A every time. Most of the gain is loading only the
section; cutting the fets adds a little. `make signoff BLOCK="th_plain th_boot ota"` (CORNERS=short, JOBS=4, every run
rerun) gave a `results.tsv` identical to the one before, figure by figure (170 figures, largest relative difference
0), and `make recheck` 170 agree, 0 disagree. `sim` at JOBS=4, every run forced: th_boot 162.9 s before, 75.3 s after
(63 runs); th_plain 148.7 s before (56 runs), 26.8 s after (48 runs, its ideal reused); ota 153.2 s before, 42.6 s after
(66 runs). One Monte Carlo draw (th_boot pex ss, seed 1013, five rows) gave the same figures to the last digit against
the PDK's library and against the mirror. `tests/models_trim.test` holds the mirror against the PDK's file read line by
line, the .op deck against both libraries, a copy without pfet_01v8's block whose run fails naming the subcircuit, a
removed tree, a broken symlink and an edited text each built again, four processes building one mirror at once, and
numpy refusing edited copies (`checker/library.py`).

`FORM=long make ...` runs the long form of every bench (`benches/settings.tsv`, column `long`): 256 held
samples instead of 64 after 8 settling periods instead of 4 (1024 for SNR instead of 256), harmonics to the 7th,
100 .ac points a decade; the same reltol and step limits. The short form is what CI and `make` run.

`SPEC=dir` hands the kit another specification folder (the tests use it for broken copies). Every table of
`spec/` is checked when it is loaded: numbers where numbers belong, senses min or max, no row, corner or view
twice, each corner a section of the model library (before any deck is written), pins in the shared order;
each refusal is one line naming file, line and field.

## Blocks

- `th_plain` (reference): the plain NMOS switch of VLSI Data Conversion Circuits, Lecture 6, Distortion in a
  Sampling Switch (slide 23:01; 5 um nfet_01v8 with end dummies, in a deep n-well with its guard ring) on a 2x2
  common-centroid MiM sampling capacitor with a ring of dummy units (1.84 pF), gate driven from CLK through two
  clock inverters. Tracks while CLK is high. Measured on the central block's rows; gates nothing.
- `th_boot` (central, built, the default block): the gate-boosting lecture's bootstrapped track-and-hold (slide
  41:47), `cells/th_boot.spice` and `cells/th_boot.tcl`. The same 5 um switch with dummies and 1.84 pF array as
  th_plain; a bootstrap capacitor Cb of 4 cap_mim_m3_1 units (10 um, 824 fF) charged to VDD in hold and put between
  VIN and the switch gate in track (Abo-Gray style: XM3, XM8 with their body on the boosted node, XM9-XM12, XM5),
  the gate pulled off in hold through XMA and XM7; a ride capacitor (one 5.97 um MiM unit, 75 fF) from the gate to
  X, Cb's bottom plate; three clock inverters make its phases from CLK. The first milestone (`spec/milestone.md`)
  fixed the table: hand analysis of each limit, two limits tightened (track bandwidth 10 to 20 MHz, ripple
  rejection 34 to 40 dB) with their reasons, the mission's figure printed beside. Its section "After extraction"
  tells why Cb grew from 107 fF and XM8 from 0.15 to 0.3 um long after the first extraction. Its sections on the
  tenth of Cb tell why the ride capacitor is there: both its plates sit at VSS in hold, so in track it loads the
  gate like a capacitor that rides the input; it lowers the gate-source variation as Cb does, and a bootstrap
  capacitor cut to a tenth (the specification's planted fault) then sags the boost until SFDR catches it as well as
  Vgs (extracted: SFDR 41 / 31 / 49 dB, Vgs 214 / 178 / 256 mV at tt / ss / ff). It costs about 10 dB of SFDR
  (76.5 / 74.8 / 77.6 dB extracted, 8.8 dB over the limit at ss). Every binding row is met at tt/ss/ff and at
  the resistor and capacitor corners hh/ll (Corners, below) on the schematic and the extraction; the tightest
  margins after extraction: SFDR 8.8 dB (ss), Vgs 28.3 mV against 50 (ff), SNR 4.3 dB (ll, where Cs is 12% small).

  Its layout, 73.3 x 108.6 um (7954 um2), one cell a file, each drawn by hand in Magic Tcl:

  | cell | what | size (um) |
  |---|---|---|
  | `sw_nmos` | the switch, 2 x 2.5/0.15 um with a dummy gate at each end | 2.75 x 4.20 |
  | `dnw_ring` | deep n-well, its n-tap guard ring on VDD, the isolated p-well's tap ring | 8.08 x 9.68 |
  | `cs_array`, `mim_unit` | Cs: 2x2 15 um units in the middle of a 4x4 field, dummies around | 65.5 x 68.5 |
  | `boot_net` | the nine bootstrap devices: nfet row, pfet row (n-well on Y, n-well on VDD), and between them one m2 track per net | 18.7 x 11.0 |
  | `cb_array`, `mim_cb_unit` | Cb: 2x2 10 um units, plates landed on two m2 pads | 21.7 x 23.1 |
  | `ride_cap`, `mim_ride_unit` | the ride capacitor: one 5.97 um unit over the G and X routes, its pads landing on them | 9.19 x 6.81 |
  | `clk_inv` | the clock inverter, three abutted in a row | 2.01 x 5.38 |

  The boosted gate runs about 11 um from boot_net to the switch, guarded by X below, VIN above and the ride
  capacitor's X plate over it, nets that follow the input while the switch tracks. A grounded shield would be
  a fixed load on the boosted node instead (`cells/th_boot.tcl` says why). The bootstrap network sits outside
  the ring, because its pfets need an n-well on the boosted node.

Pins of every track-and-hold: `VDD VSS CLK VIN VOUT`.

## The integrator's amplifier: the family `amp` and its block `ota`

The mission's neighbour block, the SC damped integrator, needs an amplifier; the kit characterizes it on its own
first, as a second block family. A family is a line of `spec/families.tsv` and a folder of `spec/` with its own
tables; the track-and-holds are the first family, whose tables are `spec/`'s own. The amplifiers' folder
`spec/amp/` holds `conditions.tsv` (VDD, Vcm, the bias current the bench sources into IBIAS, the load, the slew
step's levels, the noise row's frequency), `rows.tsv` (its rows, each with its bench and second route),
`blocks.tsv`, `corners.tsv`, `grid.tsv` and `mc.tsv`; its benches are files of `benches/` as every bench is, its
ideal reference `benches/amp_ideal.spice`, its datasheet form `datasheet/amp.tcl`, its numpy routes
`checker/amp.py`. Nothing in `kit/` lists a family, a block, a bench or a corner: `make BLOCK=ota`, `signoff`,
`mc`, `pvt`, `datasheet`, the report and the one list take it from those files.

Pins of every amplifier: `VDD VSS INP INN OUT IBIAS`. IBIAS sinks the bias current the benches source from VDD
(1 uA, `spec/amp/conditions.tsv`; counted in the supply current). Every bench loads OUT with 1.836 pF (the next
stage: th_boot's sampling capacitor) and holds INP at Vcm = 0.9 V unless it steps it.

`ota` (`cells/ota.spice`, role `neighbour`: its rows are stretch, measured and printed and gated on nothing;
status `schematic`: its layout is not drawn yet and stands in the one list) is a two-stage Miller OTA of
nfet_01v8 and pfet_01v8 with a MiM compensation capacitor, 36.5 uA at tt. Its hand analysis is written down
beside the schematic (`cells/ota.md`: the integrator's need, every device's role, W/L, current and gm/Id, hand
against simulated, the grid, the planted faults), and its hand figures in `cells/ota.hand.tsv`, which the
datasheet sets beside the simulated ones. In short: an nfet pair in weak inversion (96/1 um, gm/Id 24) on a
16 uA tail and a pfet mirror, a pfet common-source second stage (18 uA) whose nfet sink is mirrored from the INN
side of the pair, so that it sinks up to twice its rest current when the output must fall; Cc = 2.01 pF (four
15.7 um MiM units) behind a zero-nulling resistor of two triode nfets, each with its gate held one diode drop
above its own side by a replica, so that Rz gm6 stays at 1.7..1.9 over corners, temperature and supply.

| row | bench: what it does | second route (numpy, `checker/amp.py`) |
|---|---|---|
| gain, ugf, pm | `loopgain`: the loop gain of the unity-gain follower by Middlebrook's double injection at the break between OUT and INN (one copy, two .ac runs: voltage injection, then current injection; the DC path through the probe's 0 V sources), T = (Tv Ti - 1)/(Tv + Ti + 2): gain at 1 Hz, ugf where \|T\| = 1, pm = 180 deg + its phase there | T again from the raw vectors; and `openloop`'s second .ac: the open loop closed at DC only through a low-pass, OUT loaded by a replica of the input it drives in the loop (without the replica ugf read 12% high) |
| swing_lo, swing_hi | `openloop`: one copy of the block a level, each with its output moved by a DC shift in the low-pass path while both inputs stay at Vcm: 50 mV apart within 0.4 V of each end of 0.1 V .. VDD - 0.1 V, and Vcm with every 0.2 V from it between (21 levels at 1.8 V; each copy costs the deck about 0.3 s); the gain at 10 Hz at each level; each edge where it falls 6 dB under its value at Vcm | the DC slope of OUT over INN between each level's copy and its twin 10 mV higher, at the operating point; and the second simulation `olsweep`: one open-loop copy closed at DC only, a .dc sweep walking OUT over 0.1 V .. VDD - 0.1 V in 10 mV steps, the gain -dOUT/dINN between neighbouring points and its 6 dB edges (within 12 mV: twice the largest gap measured, the kit's levels being 50 mV apart) |
| slew_rise, slew_fall, vterm | `slew`: the follower driven Vcm, 0.65, 1.15, 0.65 V (1 ns edges, 1 us each); 20%..80% of each output step; the devices' largest terminal voltage over the record | numpy's own crossings from the waveform, its own flattening of the netlist for the stress; and the second simulation `follower`: a transient from its own operating point at step_lo to step_hi and back at a 0.25 ns largest step, numpy's crossings and terminal voltages from its own raw (within 0.5%) |
| noise | `noise`: `.noise` of the follower, input-referred, at 1 MHz | the output noise over the closed loop's noise band (the same deck's .ac); and the second simulation `olsweep`'s `.noise` of the open loop, input-referred from the source on INN (within 0.5%) |
| offset, isupply, psrr | `dc`: the follower's `.op` (\|OUT - INP\|, the current VDD delivers) and an .ac from VDD at 1 Hz | offset and isupply from the `slew` record's settled output; psrr from a .dc sweep of VDD by 10 mV each side, and the second simulation `follower`'s `.tf` from VDD to OUT at Vcm (within 0.3 dB) |

The ideal reference is a 1e6-gain source with one pole at the designed unity-gain frequency (20.6 MHz, the
schematic's at tt), noiseless, with no swing or slew limit, through the same benches: it reads gain 120 dB, pm 90
deg, psrr at its 300 dB floor, isupply the bench's IBIAS.

Corners: the five fet corners tt, ss, ff, sf, fs at 27 C and 1.8 V, and each row's worst point of the grid
(`spec/amp/corners.tsv`; CI runs them all). The grid (`spec/amp/grid.tsv`, `make BLOCK=ota pvt`) is every fet
corner with the nominal, high (hh) and low (ll) resistors and capacitors, at -40, 27 and 125 C and VDD 1.62, 1.8
and 1.98 V: 135 points, a point named `ss-hh_125C_1v62`; a fet corner with another section's capacitors is a
library the kit composes (`pdk::lib_of`: the capacitor section with the fet section's fet files). `make pvt`
writes `BUILD/report/pvt-ota.tsv` and `.md` and fails when a row's worst point is not in the corners table.

Every row passes at the five fet corners and at every point of the grid (`make BLOCK=ota pvt`, 135 points, on the
kit's benches; no point misses a row). Beside each, the ideal and the hand figure (`cells/ota.hand.tsv`); the
kit's loop gain with the input's loading reads the unity-gain frequency 7% under the hand analysis's scratch
figure of 22.1 MHz, which left INN's capacitance off OUT:

| row | limit | ideal | hand | tt | ss | ff | sf | fs | worst point of the grid | there |
|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | >= 70 | 120.0 | 77.0 | 76.9 | 77.3 | 76.5 | 76.8 | 76.9 | fs_125C_1v62 | 73.4 |
| ugf (MHz) | >= 12 | 20.6 | 19.8 | 20.6 | 20.2 | 21.0 | 21.0 | 20.2 | ss-hh_125C_1v62 | 15.5 |
| pm (deg) | >= 60 | 90.0 | 65.0 | 67.6 | 67.5 | 67.8 | 67.5 | 67.8 | sf-ll_m40C_1v62 | 61.0 |
| swing_lo (mV) | <= 400 | 100 | 200 | 225 | 228 | 223 | 225 | 226 | fs-ll_125C_1v98 | 271 |
| swing_hi (V) | >= 1.4 | 1.700 | 1.650 | 1.616 | 1.615 | 1.618 | 1.616 | 1.617 | ss-ll_125C_1v62 | 1.423 |
| slew_rise (V/us) | >= 5 | 28.0 | 8.0 | 9.81 | 9.95 | 9.69 | 9.61 | 10.06 | sf-hh_m40C_1v62 | 8.17 |
| slew_fall (V/us) | >= 5 | 28.0 | 9.4 (a bound) | 6.18 | 6.12 | 6.23 | 6.29 | 6.05 | fs-hh_m40C_1v62 | 5.36 |
| noise (nV/rtHz) | <= 30 | 0 | 16.0 | 21.2 | 21.2 | 21.1 | 21.1 | 21.3 | fs-hh_125C_1v8 | 28.1 |
| offset (mV, the die's own) | <= 5 | 0.00 | 0.7 | 0.67 | 0.64 | 0.69 | 0.58 | 0.77 | fs_125C_1v62 | 1.06 |
| psrr (dB) | >= 60 | 300 (floor) | 82 | 98.1 | 101.0 | 96.0 | 98.5 | 98.7 | sf_m40C_1v62 | 70.0 |
| isupply (uA) | <= 40 | 1.0 | 37.0 | 36.5 | 36.3 | 36.7 | 36.8 | 36.3 | ff_125C_1v98 | 37.9 |
| vterm (V) | <= 1.98 | 0 | < 1.8 | 1.27 | 1.25 | 1.29 | 1.31 | 1.24 | sf-hh_125C_1v98 | 1.56 |

The tightest: the phase margin (61.0 deg, 1.0 deg of margin, at sf with low MiM, -40 C, 1.62 V: the highest
unity-gain frequency), the high end of the swing (1.423 V at ss with low MiM, 125 C, 1.62 V) and the falling slew
rate (5.36 V/us at fs with high MiM, -40 C, 1.62 V). Over mismatch (`make BLOCK=ota mc`, 500 draws at tt, seeds
1000..1499): the offset reads mean 0.63 mV, sigma 1.33 mV, |mean| + 3 sigma 4.63 mV against 5 mV (CI's 30 draws:
4.13 mV); gain 76.92 dB sigma 0.03 dB; ugf 20.63 MHz sigma 1.41 MHz (least 16.98); pm 67.44 deg sigma 1.10 deg (least
62.99); every draw passes every Monte Carlo row (yield 500/500, lower bound 99.4%).

Planted faults (`tests/cases/sch_faults.tsv`, the `ota_*` lines; each edit a script of `tests/cases/` that opens by
saying it is a deliberate test bug, applied to a copy of the schematic), each caught at tt by the row it names, and
its twin just inside passing:

| fault | edit | caught by | twin just inside |
|---|---|---|---|
| Cc to a tenth | the four Cc units redrawn at a tenth of their capacitance | pm -6.2 deg | Cc x 0.82: pm 60.3 deg (x 0.80 reads 59.4) |
| bias to a tenth | the IBIAS diode XMB ten times as wide (the tail at a tenth) | ugf 2.17 MHz; slew 0.88 / 0.67 V/us | XMB x 1.2 (tail x 0.83): ugf 17.2 MHz, slew 7.86 / 5.18 V/us |
| an input device mis-sized by 20% | XM1 1.2 times as wide | offset 8.29 mV (the gain does not move) | XM1 x 1.1: offset 4.66 mV |
| the output stage's device halved | the output sink XM7 with half its units | pm 52.3 deg, slew_fall 3.43 V/us (ugf 11.4 MHz) | XM7 7 of 9 units: pm 66.7 deg, slew_fall 5.14 V/us |

The specification names swing or gain for the output stage's device halved: on this design neither moves past its
limit (halving XM7 keeps the swing inside 0.23..1.6 V and raises the gain; halving the output transistor XM6 is
caught by no row, since in weak inversion its gm follows its current, not its width: `cells/ota.md`). The case
`ota_output_swing_gain` measures the swing under the halved sink and prints it, judging nothing.

Its datasheet (`make BLOCK=ota datasheet`, `datasheet/amp.tcl`; committed as `datasheets/ota.md` by `make BLOCK=ota
datasheet-commit`, a neighbour block's datasheet as it stands): the verdict, signed off only when every row passes at
every corner of the run and the Monte Carlo rows pass; the figures at a glance with the ideal beside; the pins; the
family's conditions; the hand table against the simulation at tt; each corner; the Monte Carlo with the offset's
|mean| + 3 sigma; the Bode plot of the loop gain at tt beside the ideal's with the unity-gain frequency and the phase
margin marked, the step response, the gain against the output level with the 6 dB line and the swing's edges, and
the offset's histogram.

## The SC damped integrator: the family `sci` and its block `sc_int`

The mission's neighbour block, "an SC damped integrator with a DC gain of C1/C2 and MiM ratios", is the third block
family: `spec/families.tsv` line `sci`, tables in `spec/sci/` (`conditions.tsv`, `corners.tsv`, `rows.tsv`,
`blocks.tsv`, `elements.tsv`, `mc.tsv`), benches `benches/sci_*`, ideal reference `benches/sci_ideal.spice`. Nothing
in `kit/` names it: `make BLOCK=sc_int` (`signoff`), `make BLOCK=sc_int mc`, the report and the one list take it from
those files. Pins of every SC integrator: `VDD VSS CLK VIN VOUT VCM IBIAS`; the bench drives VCM at 0.9 V, sources
1 uA from VDD into IBIAS (the OTA's bias, counted in the supply current) and loads VOUT with the next stage's
1.836 pF. CLK high is phi1, low phi2; the phases are made inside the block from CLK.

`sc_int` (`cells/sc_int.spice`, role `neighbour`, status `schematic`: its rows are stretch, measured and printed,
gated on nothing; its layout is the next step and stands in the one list) is the circuit of Introduction to
Time-Varying Electrical Networks, Lecture 68, LPTV networks with sampled outputs: Switched capacitor circuits (slide
07:19). phi1: C1 (four MiM units of 15 x 15 um, 1.836 pF) samples VIN - VCM, bottom plate on VIN through a
transmission gate, top plate on VCM; C2 (two units, 0.918 pF) is damped, the summing node shorted to VOUT. phi2: C1's
bottom plate goes to VCM and its top plate to the summing node, and the charge moves onto C2 around the OTA (`ota`,
the amplifier family's block, used as its own rows sign it off). The top plate's switch and the damping switch open
on an early phi1 (bottom-plate sampling). The held output, VOUT at the end of phi2, is

    Vout(n) - VCM = (C1/C2) (Vin(n - 1/2) - VCM),   H(z) = (C1/C2) z^(-1/2),   DC gain C1/C2 = 2

(C2 starts empty each phi2: no memory); with the OTA's gain A and the summing node's capacitance Cp,
H = (C1/C2) / (1 + (1 + C1/C2 + Cp/C2) / A). The ideal reference is the same with ideal switches (100 Ohm, ideal
phases), ideal C1 and C2 of the drawn values and a 1e6-gain one-pole amplifier. The block is three parts, each a cell
of its own: `sci_sw` (the switches, and `sci_clk`, the non-overlap clock generator of two cross-coupled NORs
`sci_nor2`, each followed by a delay cell `sci_dly` and a clock inverter `clk_inv`), `sci_caps` (C1 and C2) and the
OTA. Its hand analysis, each figure beside the simulation, is `cells/sc_int.md` (hand figures `cells/sc_int.hand.tsv`).

**The gap of each element.** Besides the schematic and the ideal, every bench runs on three element views
(`spec/sci/elements.tsv`, `bench::element_netlist`): the ideal reference with one real part put back alone:
`sw_only` (the switches and the clock cells), `cap_only` (C1 and C2 from MiM units), `amp_only` (the OTA). The report
sets each beside the ideal, with its gap, at every corner: a designer reads which part costs what.

Rows (`spec/sci/rows.tsv`; benches: `sci_tran`, a coherent sine of 1 Vpp at the held output near fs/10 for the gain
error (the least-squares slope of held output over sampled input against C1/C2), the offset, SFDR, supply current
and stress; `sci_step`, a full-range step (VCM to VCM + 0.5 V) against its settled value read over a phi2 held 3 us
longer; `sci_loop`, the phi2 loop broken at the OTA's output by Middlebrook's double injection in a copy of the block
whose OTA drives a pin of its own, its DC path a noiseless 1 GOhm across C2, bench-side; `sci_snr`, a kT/C1-sized
source in series with VIN (one fresh draw a period, fixed seed) with a noiseless twin, plus `.noise` of the block in
phi2 for the OTA's and the phi2 switches' noise; `sci_ripple`, th_boot's ripple bench; second simulations `sci_dc` (a
staircase of DC inputs) and `sci_cl` (the closed phi2 loop's .ac)), on the schematic at tt, ss, ff, hh and ll (27 C,
1.8 V; CI runs tt, ss and ff), each beside the ideal and the three element views at tt:

| row | limit | ideal | tt | ss | ff | hh | ll | sw_only (tt) | cap_only (tt) | amp_only (tt) |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_err (%) | <= 0.2 | 0.0002 | 0.0525 | 0.0515 | 0.0542 | 0.0566 | 0.0515 | 0.0023 | 0.0003 | 0.0487 |
| settle (%) | <= 0.05 | 0.0000 | 0.0014 | 0.0045 | 0.0018 | 0.0089 | 0.0017 | 0.0001 | 0.0000 | 0.0016 |
| int_sfdr (dB) | >= 66 | 114.9 | 77.5 | 72.3 | 81.6 | 76.4 | 78.5 | 77.5 | 116.4 | 100.2 |
| phi2_gain (dB) | >= 70 | 120.0 | 76.9 | 77.3 | 76.5 | 76.9 | 76.9 | 120.0 | 120.0 | 76.9 |
| phi2_pm (deg) | >= 60 | 90.6 | 94.2 | 95.5 | 93.4 | 96.0 | 92.0 | 95.6 | 90.6 | 91.2 |
| int_snr (dB) | >= 60 | 73.2 | 61.8 | 61.9 | 61.8 | 62.1 | 61.5 | 72.5 | 73.2 | 61.6 |
| int_ripple (dB) | >= 40 | 71.8 (floor) | -0.3 | -0.6 | -0.4 | -0.2 | -0.3 | 29.6 | 71.1 | -0.4 |
| int_idd (uA) | <= 50 | 1.0 | 37.7 | 37.5 | 38.0 | 37.7 | 37.7 | 2.22 | 1.0 | 36.5 |
| int_stress (V) | <= 1.98 | 0 | 1.89 | 1.89 | 1.88 | 1.89 | 1.89 | 1.89 | 0 | 1.40 |
| int_offset (mV) | - | 0.003 | 4.56 | 4.36 | 4.78 | 3.81 | 5.46 | 0.59 | 0.003 | 1.99 |

Read by element: the OTA sets the gain error (its finite gain: 0.049 % of the 0.053 %), the SNR (its noise through
1/beta = 3.3: 61.6 dB alone) and the ripple rejection; the switches set SFDR (the input gate's resistance moving with
VIN: 77.5 dB alone at tt, 72.3 dB at ss); the MiM capacitors cost nothing measurable. Every row but the ripple
rejection passes at every corner. The ripple row misses: a VDD edge late in phi2 passes to the held output almost
whole, since the OTA's output stage is a PMOS common source whose gate Cc ties to VOUT above the loop's crossing, and
an edge late in phi1 is left on the summing node when the damping switch opens; with ideal switches and capacitors
the real OTA alone reads -0.4 dB, and the real switches alone 29.6 dB (their charge moves with their gates' VDD
level). It stands in the one list (`sci.rows`) with its best figure, beside the three attempts recorded in
`spec/sci/ripple_attempts.tsv`, each aimed by a hand analysis of the path from VDD to the held output written before
its simulation. `make sciripple` (`studies/sci_ripple.tcl`; `SCIRIPPLE='-attempts vssref_clk -corners hh,ll'`,
`-write`) runs each attempt's netlist variant (`studies/sci_ripple/`, never cells/) through the kit's own benches at
tt, ss and ff (sci_ripple, sci_tran, sci_step, sci_loop, sci_snr on the schematic; sci_ripple on the amp_only and
sw_only views) and holds every measured field of the file against its run (about 5.5 min on 2 workers). Ripple at
tt / ss / ff: as drawn -0.28 / -0.62 / -0.35 dB; the drawn OTA with indirect compensation (Cc onto a cascode's
source, X1 tied to VDD by 918 fF) 26.5 / 19.4 / 27.8 dB; a VSS-referred OTA (low-Vt pfet pair, nfet output stage, its
pfet load on a line held a fixed drop under VDD) 28.8 / 18.7 / 31.0 dB, both held back by the switches' own path
(XS3's resistance at VCM follows VDD and moves the sampling instant; sw_only 29.6 / 23.3 / 32.2 dB); that OTA with
low-Vt nfet switches and the switch-gate drivers on a rail filtered from VDD (0.94 MOhm, 4.59 pF) 43.9 / 41.7 /
44.7 dB with the integrator's other rows within their limits, on the schematic only. That OTA alone misses five of
the amplifiers' rows (ugf, swing_hi, slew_rise, noise, psrr over `spec/amp/corners.tsv`), so cells/ stays as drawn:
adopting it is a change of the integrator's OTA whose own rows must then be signed off again.

Two routes for every figure (`checker/sci.py`, called by `checker/recheck.py` on the schematic, each element view at
every corner and the ideal): numpy reads each row again from its bench's raw waveform by its own route (its own held
instants found on v(clk), its own line fit, FFT, crossings, integrals), and from a second simulation where there is
one. Agreement measured on sc_int's schematic and element views at tt, ss, ff, hh and ll and on the ideal, and the band
held (`tests/sci_recheck.test`: each row planted 2x up and down, its sign turned, min for max on unequal inputs in both
orders, each raw removed, garbled and cut short, each band 1.02x past and 0.98x inside):

| row | numpy's route | agreement | band |
|---|---|---|---|
| gain_err | sci_tran's held samples, least squares | 5.8e-6 .. 2.4e-5 % | 8e-5 % |
| gain_err | sci_dc, the staircase of DC inputs (second simulation) | -8.2e-4 .. +1.9e-3 % | 3e-3 % |
| int_offset | sci_tran's intercept; sci_dc's | 1.0e-7 V; -4.2e-6 .. +1.2e-5 V | 3e-7 V; 2e-5 V |
| settle | sci_step's raw at numpy's own instants | 2.5e-4 % (the log's 7 digits) | 4e-4 % |
| int_sfdr | sci_tran's FFT (spur over tone, linear); sci_snr's noiseless twin (another length and bin) | 1.2e-7; -0.89 .. -0.10 dB | 3e-7; 1.5 dB |
| phi2_gain | sci_loop's \|v(oa)/v(s)\|; T over the feedback factor | 2.2e-5 dB | 1.5e-4 dB; 1e-3 dB |
| phi2_pm | sci_loop's T from both injections; sci_cl, the closed loop's .ac, T = H / (H0 - H) | 4.2e-6 deg; -3.0 .. +1.2e-4 deg | 2e-4 deg; 4.5 deg |
| int_snr | the held samples' FFT noise and numpy's integral of the .noise spectrum | 6.5e-3 dB | 0.02 dB |
| int_ripple | the p-p of the two copies' held difference | 7.5e-7 V | 1.5e-6 V |
| int_idd | sci_tran's whole periods; sci_step's periods | 1.4e-7 rel; 0.991 .. 1.000 | 1e-6; 1.2 % |
| int_stress | the nodes sci_tran's raw holds, numpy's flattening | 1.5e-7 rel | 2e-6 |

The closed loop of sci_cl cannot give the OTA's gain (its AC source on VCM drives the OTA's INP and C1 together, and
the bench-side DC path sets its first points): numpy prints that reading and holds the gain on the loop bench's own T
instead.

Planted faults (`tests/cases/sch_faults.tsv`, the `sci_*` lines; each edit a script of `tests/cases/` that opens by
saying it is a deliberate test bug, applied to a copy of cells/), each caught at tt by the row it names and its twin
just inside passing:

| fault | edit | caught by | twin just inside |
|---|---|---|---|
| one of C2's units opened | XC2B's top plate moved off the summing node | gain_err 91.2 % | one C2 unit 0.28 % larger: 0.192 % |
| Cc to a tenth | the OTA's four Cc units at a tenth | phi2_pm 36.1 deg | Cc at 0.27: 62.2 deg (0.25 reads 59.9) |
| bias to a tenth | the OTA's IBIAS diode ten times as wide | settle 40.2 % | the diode x1.35: 0.038 % (x1.5 reads 0.077 %) |
| phi1 and phi2 overlapping | each NOR's feedback tied to VSS (no non-overlap gap) | gain_err 1.54 % (C1's top plate still on VCM while its bottom plate moves) | phi2 waits for phi1e alone: 0.052 % |

Monte Carlo (`spec/sci/mc.tsv`: gain error, offset, settling and phase margin at tt, a die a draw, each fet's
threshold and each MiM unit's capacitance drawn): CI's 30 draws in `tests/sci.test` (45 s on 6 workers), the 500 by
`make BLOCK=sc_int mc` (at tt here: `MC_CORNERS=tt`, 753 s on 5 workers): gain error mean 0.055 %, sigma 0.025 %,
largest 0.139 % (the MiM ratio's mismatch over the OTA's 0.049 %); offset mean 5.2 mV, sigma 3.3 mV, largest 16.7 mV
(the OTA's offset times 1 + C1/C2, no limit); settling mean 0.0020 %, largest 0.0099 %; phase margin mean 94.2 deg,
least 89.3 deg; every draw passes every row with a limit (yield 500/500, lower bound 99.4 %). The worst draw's rerun
command names its seed (`--seed S`) and reproduces that draw whatever the seed base.

Its datasheet (`make BLOCK=sc_int datasheet`, the family's own form `datasheet/sci.tcl`; committed as
`datasheets/sc_int.md` by `make BLOCK=sc_int datasheet-commit`, a neighbour block's datasheet as it stands): the
transfer function written from the schematic's header, H(z) = (C1/C2) z^(-1/2) and the finite-gain DC gain
H0 = (C1/C2) / (1 + (1 + C1/C2 + Cp/C2) / A), beside the ideal reference's, C1 and C2 read from the schematic's MiM
units, and each corner's gain error by that formula (A from phi2_gain, Cp = 0) beside the measured one; a first table
of each row's limit, the ideal, each element view with its gap from the ideal, the schematic's min / tt / max, the
margin at the worst corner (named) and a verdict a row, signed off only when every row passes at every corner on the
schematic (the element views and the Monte Carlo are printed beside it and gate nothing); the pins, the conditions,
each corner with every view, the Monte Carlo's yields with their 95% lower bounds and the worst draw's rerun command;
and four plots, each from the data file beside it: the step response with the settling band at the worst corner of
settle beside the ideal's, the phi2 loop gain with its crossing and phase margin marked (T recomputed from
sci_loop's raw), the gain error across the input range (sci_dc's staircase and sci_tran's residuals), and the held
output's spectrum at the worst corner of SFDR beside the ideal's. Each plot stops the datasheet with one line when its
raw waveform disagrees with results.tsv. `tests/datasheet.test` (`ds-sci-*`) holds the committed copy against each
run within each row's tolerance (numpy's, `checker/sci.py`).


## Prove your own block

A track-and-hold of your own, from your own flow (an xschem netlist with your pin names and your subcircuits,
a GDS from your layout tool), goes through every bench and every sign-off step its files allow with one row in
`spec/user_blocks.tsv` and no edit in `kit/` (`kit/user.tcl` does the work). The row, tab-separated:

    # block	netlist	subckt	gds	top	pins	clock	load	gate	hold
    my_tah	designs/my_tah.spice	tah_flat	designs/my_tah.gds	tah_flat	AVDD=VDD AVSS=VSS CK=CLK VI=VIN VO1=VOUT	high	-	-	no

- `netlist`, `subckt`: your SPICE file (a path from the repository's root, or absolute) and the subcircuit of
  the block in it. It is read through its hierarchy and its `.include`s; your testbench's lines around it
  (sources, `.lib`, `.control`) are not read: the benches load the model library themselves.
- `gds`, `top`: your GDS file and its top cell, or `-` and `-`.
- `pins`: the pin map. Each pin of your subcircuit once: `YOURS=PIN` onto one of the kit's `VDD VSS CLK VIN
  VOUT` (each of them from exactly one of yours), `YOURS=tie:NET` (tied to a kit pin's net, or to a net NET
  shared by the pins you tie to it) or `YOURS=open`.
- `clock`: `high` if the block tracks while its clock pin is high, `low` if while it is low (then the adapter
  drives that pin from the benches' CLK through an ideal inverter, a behavioural source: bench-side, and the
  report says so).
- `load`: `-`, or the capacitance the benches put on VOUT when the block has no sampling capacitor of its own
  (an ideal capacitor in the adapter, bench-side, reported as such).
- `gate`, `hold`: the switch's gate node inside the subcircuit for the vgs row (`-`: no vgs row), and `yes`
  when that gate floats at DC (a bootstrapped switch) so that `.ac` and `.noise` must hold it.

The SNR row's noise source is held to the `*` window of `benches/noise_tol.tsv` (its held noise within 1.5 dB
of kT/C): a block whose switch nearly cuts off at the top of the swing carries less of the source onto its held
samples, as th_plain's does, and takes a row of its own there with its measured reading (the tests' fixtures
`ext_plain` and `ext_idealc` have theirs, th_plain's -3.0..-0.5 dB).

The kit checks the row when `spec/` loads and refuses a bad one in one line naming its line and field, before
any stage runs (the cases: `tests/cases/bad_inputs.tsv`, `byob-*`): a netlist or GDS file that is not there, a
subcircuit not in the netlist, a pin left out of the map or mapped twice (a kit pin from two of yours too), a
GDS without the named top cell, a device model that sky130A does not have, a clock sense that is neither high
nor low, a block with no capacitance on VOUT and no load. Then

    make BLOCK=my_tah          # the main job on it; `make BLOCK=my_tah sim`, `... lvs` and so on step by step

wraps your subcircuit in an adapter, a subcircuit named as the block with the kit's pins in the kit's order
(`BUILD/user/my_tah/my_tah.sch.spice`: a copy of the subcircuits the block reaches, and XU, yours, on the
map's nets), which the benches include as the block's schematic, and runs every row of `spec/rows.tsv` on it
(vgs with a gate node) at every corner of `spec/corners.tsv` beside the ideal reference of the same capacitance on VOUT (its own
and the load), then the numpy recheck, as for a drawn block. With a GDS it also runs, on the file as given,
Magic's DRC (Magic's `gds read` into its own cells, `BUILD/user/my_tah/mag/`) and KLayout's deck (reading the
file itself); LVS of the GDS against your subcircuits in netgen, the layout's ports read through the map (a
port named as your pin is that pin, a port named as a kit pin is the pin you mapped to it); and PEX, whose
extraction, wrapped in the same adapter, is the `pex` view every bench measures too. The kit's layout rule
(the guard ring of its own switch cells `sw_*`) is not run on a GDS read back: it reads contacts as Magic draws
them, and a GDS holds single cuts. Without a GDS the report says the layout steps were not run, and the block
cannot be signed off.

Every element of your netlist that is not a device of the process kit (a bare C, R or L, a source, a switch,
a model of your own) is listed in the report by its instance path and subcircuit; the block is measured, and
its verdict says it cannot be signed off while they stay. Signed off means: a GDS, both DRC decks clean on it,
LVS matched through the map, its extraction measured, no ideal element. Like th_plain, a user's block is
measured against every row and printed, and gates no row; `make gate` fails, one line a block, while a block
of the run cannot be signed off. The report lands in `BUILD/report/report.md` (its block's table and a
section with the map, the clock, the load, the ideal elements, each layout step and the verdict); each step's
verdict in `BUILD/user/<block>/<step>.tsv`.

`tests/byob.test` proves the path on the kit's own fixtures (`tests/cases/byob/`): `ext_plain`, th_plain written
out flat in xschem style with other pin names and order, with this run's th_plain GDS written at test time with
its top cell renamed `tah_flat`: signed off, and its figures equal th_plain's own within the recheck's
tolerance at every row, view and corner; `ext_idealc`, a hierarchical sampler with its testbench, clock sense
low, a pin tied and one open, no sampling capacitor (the row names the load) and one ideal capacitor inside:
measured, `x1.C1 (capacitor 20f, in subcircuit inv1, ...)` named, refused sign-off. They cost `make test` two
main jobs, 35 + 24 ngspice runs and one block's DRC, LVS and PEX, and 16 bad rows (0.5 s): 2 min 50 s on 2 workers
(`make JOBS=2 test` on a clean build, this machine: 15 min 3 s, against 11 min 35 s before them).

## Benches and rows

Each row of `spec/rows.tsv` names its bench and its second route (`bench`, `route2`): a second simulation, a deck
of its own that must give the same figure, read by numpy from its own raw waveform on every block, view and corner
and on the ideal, within a band written in `checker/recheck.py` (`ROUTE2_TOL`) from the agreement measured on both
blocks and views at tt, ss and ff, each band failing a factor of 2 either way; a block's rows are in
`spec/blocks.tsv`. A bench is added by writing `benches/NAME.cir` and `benches/NAME.tcl` and naming it in a row:
nothing in `kit/` changes. Every figure is printed beside the same bench on the ideal reference (a 100 ohm
resistor behind an ideal switch, an ideal capacitor), with the gap.

| row | bench: what it does | second route (numpy) |
|---|---|---|
| sfdr | `tran`: coherent sine, 1 Vpp near 0.45 fs; FFT of the held samples | numpy's own mid-hold samples and FFT; and `tran2`, a second coherent record: 32 held samples with the tone at bin 15 (0.469 fs) at a 5 ns largest step (tran: 64 at bin 29, 10 ns), numpy's own samples and FFT (within 1 dB: measured +0.01..+0.29 dB) |
| idd | `tran`: supply current averaged over whole clock periods | numpy's integral of i(VDD); and `tran2`'s supply charge over whole periods (within 1%: measured 0.9997..1.0035) |
| vgs | `tran`: gate minus VIN over the settled part (0.2..0.48 T) of each track phase, peak-to-peak | numpy from the raw waveform (within 10%: measured -2.1..-4.4%), and `vramp`, a slow ramp across the input range (vramp over tran 0.9..1.4: measured 1.04..1.17) |
| stress | `tran`: each device's largest \|Vgs\|, \|Vgd\|, \|Vds\| over the record (devices read from the netlist) | numpy flattens the netlist itself; and `tran2`'s record at the finer step (within 3%: measured 0.9989..1.0004 on th_boot, 1.0103 on a user's flat copy of th_plain, where the 10 ns step reads the clock inverter's overshoot 19 mV higher) |
| snr | `snr`: a noise source in series with VIN sized so each held sample carries one draw of kT/C of the capacitance on VOUT that the view's own netlist holds (the MiM units and C elements with a terminal on VOUT, the block flattened as XDUT; dummies left out) at the corner's temperature; FFT of the held samples; a noiseless twin in the same transient checks the held noise against that kT/C, within the block's window (`benches/noise_tol.tsv`, below). `.noise` in track at Vcm (a bootstrapped gate held at its tracking Vgs by a bench-side source) still runs and is reported beside kT/C | numpy's FFT; its own flattening of the netlist for C on VOUT, its own kT/C, held noise against it in the same window (numpy reads the table itself) and the deck's source amplitude against it; the snr run's `.noise` total against numpy's own integral of its spectrum (within 0.1%); and `snr2`, `.noise` in track written to its own raw and integrated by numpy: the tone's power over that noise plus the distortion `tran2`'s FFT counts as noise (th_plain's SNR is set by its harmonics past the 7th), within 1.5 dB (measured -0.84..+0.71 dB) |
| bw | `ac`: -3 dB of VIN to VOUT in track at Vcm (gate held as for snr) | `step`: a 2 mV step a quarter period into a real track phase (within 10%). A bench reading the rising -3 dB crossing instead of the falling one is refused by the kit itself (the response never rises back: ngspice's measure is out of interval), before numpy reads a figure |
| ripple | `ripple`: two copies of the block in one transient, one on VDD plus a 50 mVpp square at 0.1618 fs; held samples differenced | numpy's own held samples; and `ripple2`, tran2's deck with the square on VDD at another phase (delayed half its period), its held samples against tran2's (within 1.5 dB: measured -0.31..+0.83 dB; the difference's solver floor 1.1 uV p-p) |
| area | layout bounding box (Magic) | KLayout on the GDS |

The noise source: a sampler in equilibrium holds kT/C of its sampling capacitance on each sample, whatever its
switch, so the SNR row's source is sized to kT/C, not to `.noise`: the sky130 fet models carry `tnoimod=1`,
whose channel noise of a switch at Vds = 0 integrates under 4kT/R, and `.noise` on th_boot reads 42.9 uV at VOUT
where kT/C of its 1.836 pF is 47.5 uV (sized from `.noise`, th_boot read 0.9 dB above its own ideal capacitor).
The capacitance is read from the netlist the run includes (`kit/netlist.tcl`, `netlist::cap_on`): on a schematic
the cap_mim_m3_1 units on VOUT, each 2 fF/um2 x (W + 0.15)(L + 0.15) (the model in
`libs.tech/combined/continuous/models_capacitors.spice` with `parameters_cap_nom.spice`, which tt, ss and ff
load; `tests/ktc.test` reads both), 1.836 pF on both blocks, and at hh and ll the figures of the section the run
loads (`pdk::mim`: 2.23 fF/um2 and 0.245 um, 1.78 fF/um2 and 0.055 um; 2.073 pF and 1.614 pF); on the extraction those units plus every extracted
C element on VOUT (19.3 fF on th_boot, 19.2 fF on th_plain); on the ideal its capacitor. The report prints,
beside each view's SNR, C, kT/C and the `.noise` integral against it, flagged where `.noise` falls under kT/C.
ngspice 45's `trnoise` is not repeatable (its Gaussian pool is filled from the process id at start-up;
`setseed` does not refill it: one deck gives other draws on each run), so the kit draws the same white
Gaussian sequence itself from a fixed seed (`noise_seed`, Tcl's generator) and applies it as trnoise would,
linear between draws, one draw every half period on the clock's edges: a seeded Gaussian PWL in trnoise's shape.
`tests/noise.test` holds the held noise against kT/C over five seeds on the ideal and on th_boot (their spread
printed) and each block's window against the same five seeds (th_plain's schematic too), and holds th_boot's
SNR to at most 0.3 dB above its ideal reference's at the same seed, there and at every corner and view of the
signed-off results. The specification's model bench "size the trnoise source from .noise and check it against a static
.noise case" is `noise_fit`, which `tests/noise_fit.test` runs on th_boot at tt (schematic, extraction) and on
the ideal: its source is sized from `.noise` and its held noise checked against it (its own rows of the windows
below), and in the same deck a static `.noise` of 1 kOhm and the block's capacitance on VOUT must integrate kT/C
within 1%. numpy reads its figures again (`checker/models.py --noise-fit RUN...`): the held noise from its own
mid-hold samples of XDUT minus the twin's, `.noise`'s totals from the log, C on VOUT by its own flattening of the
netlist and its kT/C, the SNR of its own FFT, each against the kit's figure of the run (the held noise within
0.5%, measured 0.05% apart), the held noise against `.noise` in the window and the static case within 1%;
`tests/noise_fit.test` runs it on the three views and on copies with a figure doubled (the kit's held noise, or
`.noise`'s total in the log), which it refuses, and on a run sized 2x in power, which it refuses by its own reading.

The noise windows (`benches/noise_tol.tsv`: bench, block, below, above, why). The held noise of one record is an
estimate: its power from N held samples spreads as sqrt(2/N), 0.37 dB rms at the short form's 256. `make
noiseseeds` (`studies/noise_seeds.tcl`) measures the reading over seeds: 0.42 dB rms over 200 seeds on the ideal
(mean -0.11 dB, -1.06..+0.79), 0.35 over 20 on th_boot's schematic and extraction at tt, which read within 0.02 dB
of the ideal at every seed, corner and view (at the kit's seed 11, -0.26 dB everywhere). A source sized 2x in power
reads 3.01 dB higher. The `*` row, -1.5..+1.5 dB, is 3.6 rms each way: every nominal seed measured passes, and 2x
in power is caught at every seed measured (lowest +1.95 dB; at seed 11 +2.75 dB, 1.25 dB past). th_plain's switch
nearly cuts off at the top of the swing and carries less of the source onto its held samples, by an amount that
moves with the seed (0.38..0.45 dB rms against its ideal at the same seed): over 20 seeds it reads -1.92 +-0.48 dB at tt,
-2.19 +-0.50 at ss and -1.84 +-0.55 at ff (`NOISESEEDS='-blocks th_plain -views sch -benches snr -every "tt ss
ff"'`), the same on both views; at seed 11, the seed every run draws, -2.86 (ss) .. -2.26 dB (ff). Its row is
-3.0..-0.5 dB: the upper bound 1.5 dB above that mean, so 2x in power is caught at every seed measured (lowest
0.00 dB, at ss; at seed 11 +0.15..+0.75 dB); the lower bound stays the former -3.0 dB, a check not eased: seed 11
passes at every corner, 0.14 dB inside at ss (one seed in 20 would read -3.01 dB there). One window of +-3 dB for
both blocks passed 2x in power on each (th_boot +2.75 dB, th_plain +0.15..+0.75). `noise_fit` reads the same held noise against the source's amplitude, which does not depend on
what sized it: its readings equal the snr bench's within 0.01 dB at every seed, corner and view measured, so its
rows are the same. A block not in the table takes its bench's `*` row, and the ideal reference takes it too; a
block that needs its own window gets a row, nothing in `kit/` changes. The benches read the table
(`bench::noise_window`), and so does numpy, itself (`recheck.py`, `models.py`, `mc.py`); a run refused names its
reading, the window and its row: `snr: noise source sized wrong against kT/C: ... (+2.75 dB, window -1.50..+1.50
dB, benches/noise_tol.tsv` and the row, `snr *`. The long form's 1024 samples halve the spread; the same windows
hold.

## Model benches

The lectures' switch model held against the simulator, on th_plain and th_boot's schematics (the sampling-switch
lecture: R(vin) = R0 + r1 v + r2 v^2 and the drop i R(vin) with i = C dVIN/dt, slide 42:36; the gate-boosting
lecture: HD2 = C A w r1 / 2, HD3 = C A^2 w r2 / 4, slide 13:07, the trade-off of A/2 and 4C, slide 24:55, the
400 kHz aliasing example, slide 13:07). They are no rows of `spec/rows.tsv` and gate nothing; each says where the model
holds and where it stops, and why. `spec/models.tsv` names each model (bench, blocks, views, corners, what it
prints), `spec/model_blocks.tsv` each block's fit range, amplitudes and sampling-capacitor cell; `kit/model.tcl`
runs them.

    make models               # or: tclsh kit/scbench.tcl model ?rfit hd tradeoff?   (MODEL="hd" for some)
    make tone FIN=400e3       # or: tclsh kit/scbench.tcl tone FIN ?N? ?H?

`make models` writes `BUILD/report/models.tsv` (a figure a line: model, block, view, corner, case, figure,
value, unit, note) and `models.md` (the tables), then `checker/models.py` reads every figure again with numpy
from the raw waveforms and decks (`BUILD/report/models-recheck.txt`). `tests/models.test` runs the lines of
`spec/models.tsv` with `in_test` yes in `make test` (26 ngspice runs), and numpy's reading; `make models` runs
every line, the study points too (31 runs: 80 s on 6 workers here).

| model | what runs | what it prints |
|---|---|---|
| `rfit` | bench `rfit` at tt/ss/ff: CLK held high at DC (th_plain's gate at VDD; th_boot's gate held at VIN plus the tracking Vgs a 3-period clocked transient reads, as for `ac`); two .dc sweeps of VIN over Vcm +-0.5 V with VOUT at VIN +-1 mV: R = 2 mV / dI; .ac at 11 points of the fit range: R = -1/Re(I); the two-dimensional route: at each .ac point's VIN a .dc sweep of the drop VIN - VOUT over +-5 mV (41 points), R = drop / I | `r0 r1 r2` of the least-squares fit about Vcm over the block's range (th_boot 0.4..1.4 V; th_plain 0.85..0.95 V, since it is off above about 1.1 V), `resid_rms resid_max` (% of R0), `r0_ac r1_ac r2_ac` and `route_dev` (the .ac route), `r_lo r_hi` (R at Vcm -+ 0.5 V); R(v, i) = `r0_2d` + `r1_2d` v + `r2_2d` v^2 + `rho_i` i + `rho_abs` \|i\| + `rho_vi` v i + `rho_vabs` v \|i\| and `resid_2d` |
| `hd` | bench `hd` at tt, th_boot at A = 0.5, 0.25, 0.125 V, th_plain at 0.05, 0.02 and 0.5 V: one transient of 4 + 64 clocked periods, then CLK held high for 64 tracking samples at fs (read as VOUT - VIN, the drop); reltol 1e-6 | `hd2_pred hd3_pred` (the lecture's, from the fit and the netlist's C on VOUT), `hd2_ext hd3_ext r2_ext` (the extended model's, below), `hd2 hd3` (FFT of the tracking record), `hd2_edge hd3_edge` (the edge record: the track value at each falling clock edge, clocked), `hd2_held hd3_held` (of the held samples), `hd2_ped hd3_ped` (held minus the track value at the falling edge: the hold phase's own part), `r1_eff r2_eff r1_edge r2_edge` (the signed r1, r2 each record implies), `droop` (the gate against its input from the tracking record's first sample to its last), floors, and `holds_*`: holds within 3 dB (and of the fit's sign), or stops with its reason (cut-off, higher-order terms, the record's floor, the hold phase) |
| `tradeoff` | bench `hd` with a kT/C-sized noise source and a noiseless twin, at (A = 0.5 V, C) and (0.25 V, 4C), at tt, ss and ff, on th_boot's schematic (4C: a bench-side copy of the netlist with 16 active MiM units, 7.345 pF) and on the `model` view (a behavioural R(v) from th_boot's fit at the corner, an ideal clocked switch, an ideal C) | the deltas of each figure (`d_hd2 d_hd3` tracking, `d_hd2_edge d_hd3_edge`, `d_hd2_pred d_hd3_pred` the lecture's, `d_hd2_ext d_hd3_ext` the extended model's, `d_snr` FFT of the held samples, `d_snr_noise` A^2/2 over .noise at VOUT, held and hold part), and `claim`: HD2 +6.02 dB and HD3 put on both records, SNR put by FFT and by .noise, each within 1 dB, or the terms that miss |
| study points | `tradeoff_slow_tone` (in `make test`), `tradeoff_quarter_c`, `tradeoff_wide_switch` (by `make models`): the trade-off moved by the line's `point` (the tone to bin 7, 109.375 kHz; (A, C/4) to (A/2, C); the switch's active fingers 4 times as wide, a bench-side copy), th_boot sch tt | as `tradeoff`; each attempt and what it read is in `spec/tradeoff_attempts.tsv` |
| tone | `scbench tone FIN` | each harmonic to the short form's order (`harmonics`): its frequency, where it folds at fs and its bin in the N-sample record; an overlap onto DC, the tone or a lower harmonic is refused in one line with exit 1 (fin = 400 kHz: HD2 and HD3 both at 200 kHz) |

What they find (tt unless named; `spec/milestone.md`, section "Model benches", has every figure):
- R(vin) of th_boot: R0 192.6 / 220.1 / 168.3 ohm, r1 18.1 / 26.1 / 11.4 ohm/V, r2 -5.8 / -6.7 / -4.9 ohm/V2 at
  tt/ss/ff, residual under 0.03% of R0; the .ac route within 0.05%. th_plain: R0 1.87 kohm, r1 26 kohm/V at
  Vcm (r1/R0 14 /V against th_boot's 0.094 /V).
- th_boot's tracking record holds the gate-boosting lecture's prediction within 0.1 dB (HD2) and 1.2 dB (HD3) down
  to 0.25 V; its held samples do not: the hold phase (charge injection, the signal-dependent turn-off) reads 15 dB
  above the prediction at every amplitude. th_plain holds it within 1 dB at 50 and 20 mV, and stops at the
  specification's 0.5 V, where the switch cuts off (R reaches 1.35 Gohm inside the swing).
- The trade-off is exact on the model at every corner (HD2 +6.02, HD3 0.00, SNR +0.02 / 0.00 dB). On th_boot at
  the specification's tone HD2 rises 6.02 dB and SNR stays put, but HD3 rises 1.19 / 1.28 / 1.07 dB on the edge
  record (tt / ss / ff) and 1.78 / 1.55 / 3.73 dB on the tracking record: the switch's resistance rises with the
  current it carries, which doubles. The extended model below predicts +1.20 / +1.31 / +1.12 dB.
- `model.tradeoff` is met at the study point `tradeoff_slow_tone` (the tone at 109.375 kHz, bin 7 of 64: HD2
  +6.00 dB, HD3 +0.42 dB tracking and +0.28 dB edge, SNR +0.01 / -0.00 dB); the three attempts are below.

### Where the 1.2 dB comes from: R as a function of the input and of the current

The gate-boosting lecture (slide 13:07) takes the drop across the switch as i R(v), with R(v) = R0 + r1 v + r2 v^2,
v = A sin wt the input about Vcm and i = C dVIN/dt = C A w cos wt. Against A:

    sin wt cos wt = sin 2wt / 2                         ->  HD2 = C A w r1 / 2
    sin^2 wt cos wt = (cos wt - cos 3wt) / 4             ->  HD3 = C A^2 w r2 / 4

Halving A and quadrupling C keeps C A^2 and doubles C A: HD2 +6 dB, HD3 put (slide 24:55). The rfit bench's
two-dimensional route sweeps the drop over +-5 mV at 11 inputs and fits R(v, i) = R0 + r1 v + r2 v^2 + rho_i i +
rho_abs |i| + rho_vi v i + rho_vabs v |i| (th_boot at tt: rho_abs 17,690 ohm/A, rho_i -17,300 ohm/A, rho_vi -4,660,
rho_vabs 4,660 ohm/VA, residual 0.010% of R0; ss 22,410 and ff 13,780 ohm/A). R hardly moves with a current from
VIN to VOUT (rho_i + rho_abs = +400 ohm/A) and rises with a current from VOUT to VIN (rho_abs - rho_i = 35,000
ohm/A): the device model's drain current is not the same function of the drop on the two sides of Vds = 0. That
one-sided rise is an odd part in i (rho_i: even harmonics) and an even part in |i| (rho_abs: odd harmonics, HD3
among them). Each term's drop, with i = I cos wt, I = C A w:

    rho_i i^2        = rho_i I^2 (1 + cos 2wt) / 2        ->  HD2 in quadrature: (C A w / 2) rho_i C w
    rho_abs i |i|    = rho_abs I^2 cos wt |cos wt|,
                       cos x |cos x| = (8 / 3pi) cos x + (8 / 15pi) cos 3x - (8 / 105pi) cos 5x + ...
                                                          ->  at 3w in phase with r2's: (8 / 15pi) rho_abs I^2
    rho_vi v i^2     = rho_vi A I^2 sin wt cos^2 wt       ->  at 3w in quadrature: (C A^2 w / 4) rho_vi C w
    rho_vabs v i |i|                                      ->  even harmonics only

so the lecture's HD3 extended by the current's term is

    HD3 = (C A^2 w / 4) | r2 - (32 / 15pi) rho_abs C w / A  +  j rho_vi C w |
    HD2 = (C A w / 2)   | r1 + j rho_i C w |

A second route, by transient (`make switchcurrent`, `studies/switch_current.tcl`: the switch cell alone, its gate an
ideal source riding VIN, an ideal C, A, C and the tone each moved): the record's r2 falls on a line in C w / A
whose slope reads rho_abs within 0.3% / 0.8% / 0.0% of the fit's at tt / ss / ff. The trade-off keeps C A^2 but
multiplies C w / A by 8: at tt the current's term is 0.13 ohm/V2 beside r2's -5.8
at (A, C) and 1.0 at (A/2, 4C), so HD3 rises 20 log10(6.84 / 5.96) = 1.20 dB; HD2's quadrature term stays under
a thousandth of r1's. Set beside the FFT (`model-extended-corners`):

| corner | rho_abs (ohm/A) | HD3 at (A, C): lecture / extended / edge / tracking (dBc) | at (A/2, 4C) | dHD3: lecture / extended / edge / tracking (dB) | gate droop over the tracking record |
|---|---|---|---|---|---|
| tt | 17,694 | -114.42 / -114.21 / -114.31 / -114.06 | -114.42 / -113.01 / -113.12 / -112.28 | 0.00 / +1.20 / +1.19 / +1.78 | 1.57 / 1.54 mV |
| ss | 22,414 | -113.21 / -112.98 / -113.17 / -113.11 | -113.21 / -111.67 / -111.89 / -111.55 | 0.00 / +1.31 / +1.28 / +1.55 | -0.31 / 0.17 mV |
| ff | 13,778 | -115.97 / -115.77 / -115.62 / -113.61 | -115.97 / -114.65 / -114.55 / -109.88 | 0.00 / +1.12 / +1.07 / +3.73 | 18.2 / 13.5 mV |

- The edge record (the track value at each falling clock edge, clocked as the block runs: the gate refreshed every
  period) follows the extended model within 0.05 dB in the delta and 0.23 dB point by point at every corner.
- The tracking record (CLK held high for 64 samples, 65 us) reads more: the bootstrapped gate droops while CLK
  stays high (Cb's charge leaks), R0 moves over the record, and the drop's fundamental leaks into the HD3 bin; that
  fundamental is 4 times larger against the tone at 4C (R C w), so the leak counts 4 times more there. It is
  largest at ff, where the gate droops 18 mV. A hand-run copy of the deck with the gate held by an ideal source read
  +1.19 dB at tt on the tracking record, the edge record's figure (spec/milestone.md, section "Model benches").

### The three attempts (`spec/tradeoff_attempts.tsv`)

Each shrinks the current's term 4 times against r2's; none changes the signed-off block (th_boot sch tt):

| attempt | what moves | extended | dHD3 tracking / edge | dHD2 tracking / edge | dSNR FFT / .noise | claim |
|---|---|---|---|---|---|---|
| `tradeoff_slow_tone` | the tone to bin 7 of 64, 109.375 kHz | +0.31 | +0.42 / +0.28 | +6.00 / +6.00 | +0.01 / -0.00 | holds |
| `tradeoff_quarter_c` | (A, C/4) to (A/2, C): one active MiM unit, then four | +0.32 | +1.05 / +0.40 | +6.07 / +6.05 | -0.02 / -0.02 | stops (tracking) |
| `tradeoff_wide_switch` | the switch's active fingers 4 x as wide (R0 47.3 ohm) | +0.32 | +0.88 / +0.25 | +6.10 / +6.07 | -0.03 / -0.02 | holds |

- The slow tone is the study point the ledger names: `model.tradeoff` is met there, and `tests/models.test` runs it
  on every `make test`. HD3 falls to about -126.8 dBc; the edge record's floor lies under -180 dBc, the tracking
  record's at (A/2, 4C) 4.2 dB under HD3 (the droop's leak), so the edge record is the reading to trust there.
- The quarter C misses on the tracking record by 0.05 dB: at (A/2, C) the droop's leak is the full-size block's.
- The wide switch holds, on a switch that is not the block's.
- The claim's gate (`model::claim`): each term (HD2 and HD3 on the tracking and edge records, SNR by FFT and by
  .noise) within 1 dB of the lecture's value; each term 0.99 dB past its value on each side holds, 1.01 dB stops
  naming that term alone (`model-tradeoff-claim-edges`). numpy reads the two-dimensional fit from the raw sweeps,
  the extended predictions, the edge record, the droop and each delta itself; a current's term doubled, the
  extended HD3 with the term's sense turned, an extended delta doubled, a droop doubled and a turned claim are each
  caught (`model-recheck-faults`).

## Corners

`spec/corners.tsv`: the mission's tt, ss and ff, and the model library's resistor and capacitor corners hh and ll,
each at 27 C and 1.8 V. tt, ss and ff all load the nominal resistors and capacitors (`parameters_res_nom`,
`parameters_cap_nom`), so without hh and ll no corner moves Cs or Cb: kT/C, the track bandwidth and Cb against its
load would never see the passives' spread. hh and ll keep the tt fets and move the resistors and the MiM together:
capacitance per area +11.5% / -11%, the plate's edge growth dw 0.15 +-0.095 um, so a 15 um unit +12.9% / -12.1%
and a 10 um unit +13.6% / -12.7%. The kT/C that sizes the SNR row's source, and numpy's, take the figures of the
section the run loads (`pdk::mim`, `checker/recheck.py` `mim_params`, each reading the library's own files):
Cs is 2.073 pF at hh and 1.614 pF at ll. Each corner also names its Monte Carlo section (`mc_lib`, below). The
ledger holds every binding row at hh and ll on both views as at the other corners (`th_boot.ROW.CORNER.VIEW`),
and `tests/settings.test` holds the corner table (sections, Monte Carlo sections, temperature, VDD) against its
own, and the track bandwidth's order (ss < tt < ff, hh < tt < ll).

th_boot at hh and ll (make signoff, short form):

| row | view | tt | hh | ll | margin at hh | margin at ll | worst of the five corners |
|---|---|---|---|---|---|---|---|
| sfdr | sch | 77.05 dB | 75.94 dB | 77.58 dB | +9.94 dB | +11.58 dB | ss: 74.94 dB (+8.94 dB) |
| sfdr | pex | 76.48 dB | 75.73 dB | 77.05 dB | +9.73 dB | +11.05 dB | ss: 74.75 dB (+8.75 dB) |
| snr | sch | 77.78 dB | 78.31 dB | 77.20 dB | +5.31 dB | +4.20 dB | ll: 77.20 dB (+4.20 dB) |
| snr | pex | 77.83 dB | 78.36 dB | 77.27 dB | +5.36 dB | +4.27 dB | ll: 77.27 dB (+4.27 dB) |
| bw | sch | 449 MHz | 397 MHz | 510 MHz | x19.9 | x25.5 | ss: 393 MHz (x19.6) |
| bw | pex | 431 MHz | 384 MHz | 487 MHz | x19.2 | x24.4 | ss: 376 MHz (x18.8) |
| vgs | sch | 9.0 mV | 9.1 mV | 10.2 mV | +40.9 mV | +39.8 mV | ff: 13.9 mV (+36.1 mV) |
| vgs | pex | 24.2 mV | 21.7 mV | 27.2 mV | +28.3 mV | +22.8 mV | ff: 28.3 mV (+21.7 mV) |
| ripple | sch | 54.89 dB | 54.99 dB | 54.70 dB | +14.99 dB | +14.70 dB | ss: 54.15 dB (+14.15 dB) |
| ripple | pex | 54.12 dB | 54.32 dB | 53.67 dB | +14.32 dB | +13.67 dB | ss: 53.23 dB (+13.23 dB) |
| idd | sch | 208 nA | 230 nA | 188 nA | +49.8 uA | +49.8 uA | hh: 230 nA (+49.8 uA) |
| idd | pex | 280 nA | 303 nA | 260 nA | +49.7 uA | +49.7 uA | hh: 303 nA (+49.7 uA) |

What the passives move, as the circuit says: the larger Cs at hh takes the bandwidth down 11% and the SNR up
0.53 dB (10 log of 1.129), the smaller Cs at ll the reverse (-0.56 dB): SNR's tightest corner is now ll, 4.3 dB
over its limit where tt leaves 4.8. The extracted Vgs variation rises at ll to 27.2 mV: Cb shrinks with Cs while
the boosted node's parasitic load does not, so the boost divides down more. SFDR falls 0.75 dB at hh (a slower
track) and rises at ll. The supply current follows the charge the clock drivers move (+8% at hh).

A fet extreme paired with a passive extreme is not a section of the library. Its effect, estimated by adding the
two steps from tt (they act through different devices): ss with the capacitors high, SFDR 74.75 - 0.75 = 74.0 dB
extracted (+8 dB), bandwidth 376 x 0.89 = 334 MHz; ff with them low, Vgs 28.3 + 3.0 = 31.3 mV (+18.7 mV); ll's SNR
does not depend on the fets. No verdict moves, so no paired corner is run.

## Monte Carlo

The mission's "30 fixed-seed runs in CI, and 500 runs by a make target; report yield against each row": every
binding row (sfdr, snr, bw, vgs, ripple, idd) and the stress row of th_boot, a die a draw, at the typical corner
and where each row is tightest. `spec/mc.tsv` holds the typical and CI's extreme corner, the seeds and the counts;
`spec/corners.tsv` each corner's Monte Carlo section; `kit/mc.tcl` runs it; `checker/mc.py` reads every draw
again.

The amplifiers' Monte Carlo is their family's (`spec/amp/mc.tsv`): offset, gain, ugf and pm of ota at tt, 30 draws
in `make test` (`tests/amp.test`, in a scratch build) and 500 by `make BLOCK=ota mc` (on its schematic: `MC_VIEWS`'
default `last` is a block's last view, the extraction of a block laid out); the offset's figure over mismatch is
|mean| + 3 sigma of the signed offsets, which the dc bench writes beside each draw's figure. `mc.tsv` holds the draws
of every block that ran, a run's lines replacing its own block's.

    make mc                         # 500 draws of every row on the extraction at tt, and of each row at its worst
                                    # corner in this run's results (MC_DRAWS=N; MC_VIEWS="pex sch"; MC_CORNERS=tt,ss
                                    # or worst; MC_KEEP=1 keeps every waveform and has numpy read them all)
    tclsh kit/scbench.tcl mc th_boot pex pex@ss --draws ci --keep   # what CI runs (tests/mc.test): 30 draws on the
                                    # extraction at tt and at ss
    tclsh kit/scbench.tcl mc th_boot pex --seed 1013 --corner ss --rows sfdr --keep   # the draw of seed 1013 alone,
                                    # its waveform kept (--draw 13: the seed seed_base + 13 of the spec/ in force)
    tclsh kit/scbench.tcl mcyield   # mc.tsv's yields against the current spec/ (SPEC=DIR: a copy), nothing written

Outputs: `BUILD/report/mc.tsv`, every draw's figure, one line a draw, row, view and corner (`block view corner draw
seed row value unit limit verdict note run`: ready for a datasheet's histograms); `mc-yield.tsv` and `mc.md`, per
row, view and corner the draws, passes, yield, its 95% lower confidence bound (one-sided Clopper-Pearson, computed
in Tcl: bisection on the binomial tail, checked against tcllib's beta distribution; 30 of 30 reads 90.5%, 500 of
500 99.4%), mean, sigma, min, max, the margin of the mean to the limit in sigmas, and the worst draw (the lowest of
a min row, the highest of a max row) with its seed and the one command that reruns it alone with its waveform
kept. That command names the draw by its seed (`--seed S`), so it draws the same die whatever seed base is in
force when it runs (a copy of `spec/` with another `seed_base` handed in by `SPEC=`, or the specification's own),
and the rerun holds its figures against the line of `mc.tsv` of the same block, view, corner, row and seed, not of
the same draw number. A seed that is not a whole number, one under the seed base in force, or one above
2147483647 (the largest ngspice 45's `setseed` takes; 2^31 is ignored with a warning) is refused in one line
before anything runs. `report.md` carries the same table, and names every draw that misses a limit. The one list
holds any binding row whose 30-draw yield at a corner is under 100% (a line `mc.yield.ROW.VIEW.CORNER`, not met,
with its yield): today none.

**A draw is a die.** A die has one process point and each of its devices its own mismatch. The kit draws the
mismatch at each process corner: a draw at corner C loads the library's section `C_mm` (`spec/corners.tsv`,
`mc_lib`: tt_mm, ss_mm, ff_mm, hh_mm, ll_mm; MC_MM_SWITCH=1, MC_PR_SWITCH=0), so every device's process part is
the corner's, the same for every instance, and each instance draws its own mismatch: a fet's Vth by
`sw_mm_vth0 / sqrt(l w mult)` (times the nfet subcircuit's geometry factors), a MiM unit's capacitance by
`sw_mm_cmim / sqrt(wc lc mult)`, 0.47% um with wc = W + dw. The spread from die to die is what the corners bound
(tt, ss and ff for the fets; hh and ll for the resistors and capacitors), where every binding row is gated too.
The library's own process section `mc` is no die in ngspice 45, measured (below): it draws every process term
again at each device reference (two identical nfets of one draw are uncorrelated, and two resistors sharing one
`.param p = agauss(0,1,1)` get two values), the fets' process Vth terms (`sw_vth0_*_mc`) are 0, the MiM's
capacitance per area `sw_cap_mim_ca` is `GAUSS(0, 0.027, 1)` added to its nominal, which ngspice evaluates
relative to a nominal of 0, that is 0 on every seed, and each MiM unit's W and L take a `dw` draw of their own,
7 to 8 times the model's own mismatch term. Drawing the library's global parameters once a die by the kit's own
generator would need the process sigmas the combined library does not carry for the fets' Vth; the corners carry
the foundry's die-level spread instead.

`make mcvary` (`studies/mc_vary.tcl`) measures what a draw varies, 200 draws a section, drawn as the kit draws
(seeds 1000..1199), on two nfet twins of 2.5/0.15 um (the switch's finger), two pfet twins of 1/0.15 um, MiM
units of 15 x 15 um (Cs's) and 5 x 5 um, and C1 of four 10 x 10 um units against C2 of one (an SC integrator's
ratio); `tests/mc_die.test` holds the same on tt_mm and ss_mm against figures written in the test:

| section | nfet Vth sigma (model) | pfet Vth sigma (model) | twins' r: nfet / pfet / MiM | twins' difference / (sqrt 2 x a twin's) nfet / pfet | 15 um MiM (model) | 5 um MiM (model) | C1/C2 (model) |
|---|---|---|---|---|---|---|---|
| tt_mm | 9.68 mV (9.49) | 15.26 mV (15.12) | -0.06 / 0.11 / -0.07 | 1.03 / 0.94 | 0.0295% (0.0310%) | 0.0915% (0.0913%) | 0.0512% (0.0518%) |
| ss_mm | 9.68 mV (9.49) | 15.31 mV (15.12) | the same draws | 1.03 / 0.94 | 0.0295% (0.0310%) | 0.0915% (0.0913%) | 0.0512% (0.0518%) |
| hh_mm / ll_mm | as tt_mm | as tt_mm | the same draws | as tt_mm | 0.0293% / 0.0297% | 0.0898% / 0.0932% | 0.0507% / 0.0517% |
| mc (not used) | 0.16 mV | 25.3 mV (x1.67) | 0.02 / 0.10 / -0.11 | 0.99 / 0.95 | 0.245% (x7.9) | 0.686% (x7.5) | 0.380% (x7.3) |

- The process part is the corner's: each twin's mean over the draws is its corner's nominal within 1.5 standard
  errors, and ss moves both nfet twins by the nominal's +26.2 mV of Vth, both pfets by +101 mV.
- The mismatch is each device's own: the twins correlate -0.06 (nfet), 0.11 (pfet) and -0.07 (MiM), and their
  difference spreads sqrt 2 times a twin's within 6%. C1/C2 spreads the unit's term times sqrt(1/4 + 1), each
  array the sum of its own independent units.
- One seed, one die at every corner: a seed draws the same mismatch at tt, ss and ff (each MiM unit the same to
  12 digits, the fets' offsets correlating above 0.99999), so a row's draw at ss is the same die's mismatch at
  the slow process point. A seed drawn again after 200 others repeats every figure to the last digit.
- `tests/mc_die.test` plants the `mc` section (each MiM unit and C1/C2 fail the 20% window around the model's
  term, x7 to x8; the fets' Vth fail theirs), a spread twice the model's term, twins that share a per-draw shift
  and a twin read at the other corner: each fails its check.

**Where it draws.** `make mc` draws every row at the typical corner tt and each row again at its worst corner on
the view, the corner of its smallest margin in this run's results (`mc::worst`; on th_boot's extraction: sfdr, bw,
ripple and stress at ss, vgs at ff, snr at ll, idd at hh). CI draws every row on the extraction at tt and at ss
(`ci_corner`, where the tightest binding margins stand); the schematic by `make mc MC_VIEWS="pex sch"`.

**One draw, one die in every bench.** Draw i runs `setseed 1000 + i` then `mc_source`, which reads the circuit
again with every agauss drawn in order; XDUT is the first instance of every deck, so a seed draws the same die in
every bench. Each bench's deck is wrapped in a `foreach mc_seed ...` loop (`mc::variant`): each `reset` (an
`alterparam` taking effect) follows a `setseed` of the draw, so the circuit it reads again is the same die, and
each draw first sets every altered parameter back to its `.param` value, because ngspice keeps an `alterparam`
across `mc_source` (measured: without it the second draw of the ripple bench ran both transients rippled and read
214 dB). Where the plain bench compares two copies of the block, the copies would be two dice: two copies with no
ripple at all differ by 19..85 uV p-p in their held samples on th_boot pex (against about 100 uV of ripple). So
`benches/ripple.mc.cir` runs one copy twice, clean then rippled (two transients of one die: the solver's floor of
that difference, about 9 uV p-p, stands far under the 100 uV read), and `benches/snr.mc.cir` drops the noiseless
twin and reads the noise from the FFT's noise bins, against the same kT/C within the same window (the SNR is XDUT's own in both forms; the
twin gone, the bench takes about half the time). The noise sequence is the kit's fixed one (seed 11) in every draw: the
SNR's spread is the die's; the noise estimate's own spread over seeds (0.4 dB rms) is `tests/noise.test`'s. The Monte Carlo runs
on the central block; th_plain, a reference, gates nothing and gets none (its distortion past the 7th harmonic
would read as noise without the twin).

**Repeats, and fails when it does not.** A draw alone in a process of its own gives every figure of its chunk to
the last digit (`mc-repeat` runs the worst vgs draw's printed command at tt and every row of the worst sfdr draw's
at ss). The kit fails a run whose rows do not move from draw to draw, or whose seed reads two figures
(`mc-redraw-caught`, `mc-nonrepeat-caught`, planted). Under a copy of `spec/` whose seed_base is 7000 (planted),
one draw of th_boot's idd (`mc-seed-base-rerun`) and of ota's offset (`amp-mc-seed-base-rerun`) names seed 7000 in
its rerun command; run as printed, without the copy, the command draws seed 7000 and agrees with `mc.tsv`, and
against an `mc.tsv` whose line of that seed was doctored it fails, naming the seed (`mc-seed-base-doctored`,
`amp-mc-seed-base-doctored`); `mc-seed-bad` holds the refusals. Between two whole CI runs of the same commit the figures
do not always repeat to the last digit: at 49cdf07 one draw's SNR (pex tt, draw 6) read 77.82199 dB in one run and
77.82209 dB in another, and four CI runs of this session printed that row's sigma as 0.00747, 0.00746, 0.00746 and
0.00747 dB; why is not found yet (a draw's chunk, the draws one ngspice process runs in turn, is the first
suspect). No verdict moves by it: the margin is 647 sigma. Numpy (`checker/mc.py`) reads every CI draw again from
its own waveforms (SFDR, idd, Vgs and stress from the tran waveform, SNR and kT/C from the snr waveform and the
netlist at the corner's capacitor figures, ripple from the two transients, bandwidth from the .ac response, the
second simulations vramp, step, tran2, ripple2 and snr2 on the first three draws), checks that each draw's deck loads its corner's Monte
Carlo section, and counts each row's yield, min, max, mean and worst draw from the draws against `spec/rows.tsv`
itself, against `mc-yield.tsv`: 448 figures agree, 0 disagree on CI's 420 draws. `mc-checker-planted` doubles a
draw's vgs and bw, negates a draw's ripple (a dB figure of the wrong sense), counts sfdr's passes as a max row and
takes sfdr's highest draw as its worst (min for max): numpy disagrees on each, naming it. `mc-planted-limit`
tightens the vgs limit in a copy of `spec/` to the median of the 30 draws: the yield falls and each failing draw
is named with its seed and rerun command; `mc-gate-min`, `mc-gate-max` and `mc-gate-edge-ROW-VIEW-CORNER` (every
binding row on both views at tt and ss) put one draw at a limit (passes, and is the row's worst draw) and one a
ten-thousandth past it (29/30: fails that row, view and corner alone unless the one list holds it).

**Yields measured** (th_boot, 500 draws on the extraction by `make mc`, at tt and at each row's worst corner):

| row | view | corner | draws | yield (95% lower bound) | mean | sigma | min .. max | limit | margin | worst draw (seed): figure | rerun it alone |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sfdr | pex | tt | 500 | 100% (99.4%) | 76.41 dB | 0.355 dB | 75.02 dB .. 77.64 dB | min 66.00 dB | 29.3 sigma | 232 (1232): 75.02 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 232 --rows sfdr --keep` |
| sfdr | pex | ss | 500 | 100% (99.4%) | 74.73 dB | 0.409 dB | 73.12 dB .. 76.05 dB | min 66.00 dB | 21.3 sigma | 232 (1232): 73.12 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 232 --corner ss --rows sfdr --keep` |
| snr | pex | tt | 500 | 100% (99.4%) | 77.83 dB | 0.007 dB | 77.80 dB .. 77.85 dB | min 73.00 dB | 673.6 sigma | 184 (1184): 77.80 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 184 --rows snr --keep` |
| snr | pex | ll | 500 | 100% (99.4%) | 77.27 dB | 0.006 dB | 77.24 dB .. 77.29 dB | min 73.00 dB | 660.5 sigma | 18 (1018): 77.24 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 18 --corner ll --rows snr --keep` |
| bw | pex | tt | 500 | 100% (99.4%) | 431.2 MHz | 3.90 MHz | 419.3 MHz .. 442.7 MHz | min 20.0 MHz | 105.3 sigma | 465 (1465): 419.3 MHz | `tclsh kit/scbench.tcl mc th_boot pex --draw 465 --rows bw --keep` |
| bw | pex | ss | 500 | 100% (99.4%) | 375.9 MHz | 3.70 MHz | 364.6 MHz .. 386.9 MHz | min 20.0 MHz | 96.1 sigma | 465 (1465): 364.6 MHz | `tclsh kit/scbench.tcl mc th_boot pex --draw 465 --corner ss --rows bw --keep` |
| vgs | pex | tt | 500 | 100% (99.4%) | 24.22 mV | 0.411 mV | 23.31 mV .. 25.89 mV | max 50.00 mV | 62.8 sigma | 243 (1243): 25.89 mV | `tclsh kit/scbench.tcl mc th_boot pex --draw 243 --rows vgs --keep` |
| vgs | pex | ff | 500 | 100% (99.4%) | 28.41 mV | 0.814 mV | 26.63 mV .. 31.58 mV | max 50.00 mV | 26.5 sigma | 243 (1243): 31.58 mV | `tclsh kit/scbench.tcl mc th_boot pex --draw 243 --corner ff --rows vgs --keep` |
| ripple | pex | tt | 500 | 100% (99.4%) | 54.12 dB | 0.131 dB | 53.71 dB .. 54.46 dB | min 40.00 dB | 107.6 sigma | 403 (1403): 53.71 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 403 --rows ripple --keep` |
| ripple | pex | ss | 500 | 100% (99.4%) | 53.23 dB | 0.126 dB | 52.84 dB .. 53.57 dB | min 40.00 dB | 104.9 sigma | 237 (1237): 52.84 dB | `tclsh kit/scbench.tcl mc th_boot pex --draw 237 --corner ss --rows ripple --keep` |
| idd | pex | tt | 500 | 100% (99.4%) | 281.0 nA | 4.34 nA | 268.7 nA .. 293.3 nA | max 50 uA | 11455.7 sigma | 476 (1476): 293.3 nA | `tclsh kit/scbench.tcl mc th_boot pex --draw 476 --rows idd --keep` |
| idd | pex | hh | 500 | 100% (99.4%) | 303.3 nA | 4.80 nA | 289.7 nA .. 316.8 nA | max 50 uA | 10362.7 sigma | 476 (1476): 316.8 nA | `tclsh kit/scbench.tcl mc th_boot pex --draw 476 --corner hh --rows idd --keep` |
| stress (stretch) | pex | tt | 500 | 100% (99.4%) | 1.886 V | 3.014 mV | 1.878 V .. 1.895 V | max 1.980 V | 31.1 sigma | 151 (1151): 1.895 V | `tclsh kit/scbench.tcl mc th_boot pex --draw 151 --rows stress --keep` |
| stress (stretch) | pex | ss | 500 | 100% (99.4%) | 1.889 V | 3.370 mV | 1.879 V .. 1.900 V | max 1.980 V | 27.0 sigma | 151 (1151): 1.900 V | `tclsh kit/scbench.tcl mc th_boot pex --draw 151 --corner ss --rows stress --keep` |

The commands in the last column are as that run printed them, before a rerun named its seed: `--draw K` at the
specification's seed_base 1000 is seed 1000 + K, the draw `--seed` names.

Every row passes every draw at every corner: the 95% lower bound on each yield is 99.4%. The mismatch moves the
figures little against their margins: SFDR by 0.36 dB (0.41 at ss), Vgs by 0.41 mV (0.81 at ff), the bandwidth by
0.9%, ripple rejection by 0.13 dB, SNR by 0.01 dB (the noise sequence is the same in every draw). The tightest
binding margins in sigmas are Vgs at ff (26.5) and SFDR at ss (21.3); the worst SFDR draw is the same die, 232, at
tt and at ss, and the worst Vgs draw the same die, 243, at tt and at ff: a seed is one mismatch pattern at every
corner. The worst draw of a min row is its lowest figure, of a max row its highest.

**Speed.** A chunk of draws runs in one ngspice process: the library loads once, and each draw pays only
`mc_source` and its analyses (`make mcspeed` compares a loop against one process a draw). Chunks spread over the
pool, longest first; the last quarter of each bench's draws goes in chunks a sixth the size, so the workers end
together. `make mc` (the 500 draws above: every row at tt, each row at
its worst corner: 5,000 bench draws in 48 chunks) ran 5954 s on 6 workers of this 8-core machine while other jobs
shared it (load average 9 to 10); CI's 30 draws at tt on both views and at ss on the extraction (90 draws of
every row) are in `tests/mc.test`, their time in "Where outputs land, and how long they take".

## Sign-off, as the kit runs it

- DRC: Magic `drc(full)` and KLayout's `sky130A_mr.drc` with FEOL, BEOL and off-grid on, every cell, cells side
  by side; 0 or fail. A count that does not read as a number, or a truncated report, is a tool error, never 0; so is
  a KLayout report without its items section, of another top cell, or listing none of `poly.1a`, `m1.1` and
  `m1_OFFGRID` (a run with FEOL, BEOL or off-grid left off). The gate fails on either deck's count alone: planted, an
  m3 hole under m3.7 that only KLayout's deck checks and an untapped n-well (nwell.4) that only Magic's checks.
- Layout rule (`kit/magic/rule.tcl`, Magic Tcl, on an exact flat copy of the block): for every instance of a
  cell named `sw_*`, the deep n-well covers every point of the switch; each of the four guard-ring walls beside
  it carries nwell, n-tap diffusion, n-tap contacts, li, li-to-m1 contacts and m1, each unbroken along the
  switch's whole span on that side; and the n-tap of each wall and the deep n-well under the switch are on the
  net of the top cell's `VDD` label (Magic's net selection, the extractor's own connectivity; a guard ring holds
  no device, so netgen cannot check it); each of the six layers also joins the two walls at every corner, so the
  ring is closed; the switch's own body tap (p-tap) is on the net of the `VSS` label, and so is a contacted
  substrate tap under that label: 56 checks a block. A missing cell, a result without its last line, a line
  that is neither a pass nor a fail, or no check at all is an error, never a pass.
- LVS: Magic extraction and netgen, the block and each cell with a schematic; a pass needs a unique match,
  no property error, every pin matched and the extracted pin order of the schematic compared (its own `.subckt`
  line, not cells/'s, when a copy is compared), and every subcircuit of that schematic (and of the files it
  includes) accounted for in netgen's report, compared or flattened: a report without one is cut or garbled, a
  fail. A failure says which: `topology of CELL: ...`, `property errors in CELL: ...`, `pins of CELL: ...` or
  `netgen report: no section for CELL`. netgen's sky130A setup compares each device's w and l within 1%
  (cap_mim_m3_1 by w and by l, not by area) and merges parallel fingers by summing their widths, so a finger count
  changed at the same total width matches (two 2.5 um fingers against one w=5 or w=5 nf=2).
- PEX: Magic's flat extraction with all coupling capacitance. Magic also couples each MiM unit's m4 to its own
  bottom plate through the top plate, which the cap_mim_m3_1 device already is: per unit, the figure Magic
  extracts for the lone unit cell (18.98 fF for the 15x15 um `mim_unit`, 8.42 fF for the 10x10 um
  `mim_cb_unit`) is taken out between the two plate nets, and the rest (the VOUT trunk's real coupling, 18.2 fF
  on both blocks) is kept; `kit/pex.tcl` says why and how much. Node names are made readable to ngspice
  (`sw/G` becomes `sw_G`; `pex/<block>.names.tsv` maps them back); labels of the top cell keep their names,
  so th_boot's boosted gate is `G` in every view. That label is not trusted: before any run (`sim`, `mc`, `pvt`
  and the model benches) the kit finds the switch in each view's circuit, the MOS device with one source/drain
  on VIN and the other on VOUT through the hierarchy, and refuses the view in one line when the gate named in
  `spec/blocks.tsv` is not that device's gate (`bench::gate_check`); numpy finds it again by its own flattening
  of the netlist each deck includes and holds every probe of the deck to it (`checker/switch_gate.py`). Planted:
  the G and X labels swapped in th_boot's layout, which LVS passes (`tests/gatenode.test`).
- Every figure is read again by `checker/recheck.py`: numpy on the raw waveforms, with the record window and
  sample instants from the deck and the clock edges from the waveform (each instant at least 10% of a period
  from both edges, in a hold phase); SFDR, SNR and ripple from numpy's own held samples and FFT (SNR's held noise
  against numpy's own kT/C of the capacitance on VOUT of the netlist the deck includes, at the corner's
  temperature, in the block's window of `benches/noise_tol.tsv`, which numpy reads itself, and the deck's source
  amplitude against the same kT/C); Vgs from numpy's own windows of each track phase and again from the
  slow ramp (`vramp`); stress from numpy's own flattening of the netlist; the step response (in a real track
  phase) against `.ac`; KLayout's area against Magic's. It builds the plan from `spec/` itself (each block on the
  views its status gives, `--blocks` from make) and fails on a figure missing, extra or given twice. SFDR and
  ripple are reported as measured and flagged where they are past the solver's floor.
- Planted faults that the benches must catch (`tests/cases/sch_faults.tsv`, on the schematic or on the
  extraction of a layout built with the case's knobs): th_boot's Cb cut to a tenth, as the specification writes it,
  caught by SFDR and Vgs at tt, ss and ff on the extracted layout (the case that holds the ledger's
  `fault.cb_tenth` true) and on the schematic; a hundredth on the schematic, an extra case caught by SFDR and
  Vgs; the switch gate tied to VDD (SFDR at ss, on the schematic and on the extracted layout),
  the noise source of `noise_fit` sized 2x (caught against .noise), the SNR row's source sized 2x its kT/C
  (caught against kT/C), each beside a nominal twin that passes; each source also sized 2x in power (x1.414:
  +2.75 dB at seed 11, caught by the snr bench and by noise_fit each on its own), 0.1 dB inside each bound of its
  window (passes) and 0.1 dB past it (fails), and x0.7 (half the power, -3.36 dB: fails); th_plain's SNR source
  2x in power at every corner (+0.15..+0.75 dB against its window's -0.5: fails) and 0.1 dB either side of each
  bound of its own window at tt. These noise cases are 21 ngspice runs (490 s on one thread, 23 s a run,
  measured with the machine shared on the Xeon); five of them (the sources sized 1x, 2x and x1.414 against kT/C, and
  1x and x1.414 against .noise) have the very inputs of a run the sign-off, noise_fit.test or recheck.test makes, so
  `make test` runs each of those once and the other test parses a copy (`tests/helpers.tcl`, `shared_put`); the
  windows' five-seed check of th_plain in `tests/noise.test` is 5 more.
- Planted layout faults (`tests/cases/faults.tsv`: block, knobs or a Magic Tcl edit, check, expected verdict, the
  reason's glob) must each be caught by their check for the reason named; a fault at a limit (a spacing,
  the deep n-well's edge, the ring's metal, a device width) has a twin just inside it that must pass. On
  th_boot: half of Cs's units opened (LVS), Cs's MiM spacing 5 nm under capm.2a (both DRC decks), the ring
  and the deep n-well removed (layout rule), the switch's gate pad fed from VDD, a VIN-VOUT short, the VOUT via
  opened, the switch 2% narrow, Cb a tenth (LVS), an m1 gap 5 nm under met1.2 and the two bootstrap n-wells
  5 nm under nwell.2a (both DRC decks). The edges of each gate, on th_plain: the switch 1.19% wide (fails) and
  0.995% (passes), 0.155 um long (fails; the length's 1% edge on a schematic copy, 0.1515 passes and 0.1516
  fails), a MiM unit 1.1% wide (fails) and 0.9% (passes), a Cs unit drawn as a dummy (M 3 against 4), a pin
  missing, an extra pin, the pin order swapped (in the layout and in the schematic's `.subckt` line); DRC an m1
  line 0.135 um wide (met1.1) and m3 passing a MiM plate by 0.135 um (capm.3), each with its twin at the rule, a
  fault only KLayout's deck sees and one only Magic's sees, and a build of every cell with one dirty cell, named
  alone; the layout rule's every wall in every layer and every corner in every layer (outside the switch's span),
  the switch's body strap cut, the labelled substrate tap's contact removed, each failing alone with a twin just
  inside. An edit in the `edit` column may be several, joined by commas; a `cells_*` edit changes a copy of
  `cells/` before the build. One planted case is a listed miss (`expect` `missed`, the ledger's
  `fault.boot_cb_cuts_half` not met): half of Cb's top-plate cuts removed passes every check (DRC, LVS, the
  layout rule), since no check counts a MiM top plate's cuts. `make test` prints the failure lines they cause
  marked `(planted ..., expected)`.

## Tools and kit

Tcl 8.6 with tcllib, ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 with `sky130A_mr.drc`, sky130A under
`$PDK_ROOT` (device models from `libs.tech/combined/sky130.lib.spice`: each deck loads the section its corner names, written beside a mirror of `libs.tech/combined/` that keeps only the fets of the deck's netlist, `BUILD/models/fets-<tag>/`). numpy serves only the checker.
An unknown kit (`PDK` other than sky130A) or a missing one stops with `nokit: ...`.
