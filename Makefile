# idealgap-scbench: `make` runs the main job on the default block; `make test` runs the tests.
# Each stage prints its wall time; outputs go to build/ and are never committed.

# BLOCK=name runs one block. Without it `make` runs the main job on the central block (th_boot), and
# `make test` signs off every block with a schematic (spec/blocks.tsv), th_plain the reference too, then
# runs the tests.
BLOCK  ?=
# Every output goes under BUILD (build/ by default); the kit reads the same variable.
BUILD  ?= build
export BUILD
KIT    := tclsh kit/scbench.tcl
# The independent checker's python3 (numpy, and KLayout's Python module for the area).
PYTHON ?= python3
export PYTHON
# CORNERS="tt ss ff" runs those corners of spec/corners.tsv only (CI's short form: the specification's minimum);
# unset, every corner.
ifdef CORNERS
export CORNERS
endif
# A failed recipe leaves no target behind (the extracted netlist of a failed pex, say).
.DELETE_ON_ERROR:

# Before any stage, once for the whole run: the kit checks what the run takes in (JOBS, BUILD, spec/ and the
# benches' tone and FFT settings, BLOCK, the process kit, the tools the goals need) and prints the blocks
# the run covers. A refusal is one line on stderr, and no stage runs. make's variables go by name: make 4.3
# hands command-line variables to no $(shell).
quote  = '$(subst ','\'',$(1))'
passed = $(foreach v,BLOCK BLOCKS BUILD JOBS PYTHON PDK PDK_ROOT SPEC FORM CORNERS MC_DRAWS MC_VIEWS MC_CORNERS,$(if $(filter undefined,$(origin $(v))),,$(v)=$(call quote,$($(v)))))
SCOPE := $(shell $(KIT) preflight $(passed) -- $(MAKECMDGOALS))
ifneq ($(.SHELLSTATUS),0)
# Refused: every goal stops at once (the kit has said why); make adds its own line after the kit's.
$(or $(MAKECMDGOALS),all): refused
refused:
	@exit 1
else

BLOCKS := $(SCOPE)
export BLOCKS

CELLS_TCL   := $(wildcard cells/*.tcl) kit/magic/build.tcl kit/magic/draw.tcl
CELLS_SPICE := $(wildcard cells/*.spice)
# The blocks drawn in full: their layout script is there (spec/ checks that it agrees with their status).
LAID   := $(foreach b,$(BLOCKS),$(if $(wildcard cells/$(b).tcl),$(b)))
GDS    := $(BUILD)/gds/stamp
PEX    := $(foreach b,$(LAID),$(BUILD)/pex/$(b).spice)
# The blocks of the run not drawn here: a user's block (spec/user_blocks.tsv) runs the layout steps on its own
# GDS (kit/user.tcl), or says they did not run; a schematic-only block says it has no layout yet.
OTHER  := $(filter-out $(LAID),$(BLOCKS))
user    = @for b in $(OTHER); do $(KIT) user $(1) $$b || exit 1; done

# (sciripple: the integrator's ripple attempts, below)
.PHONY: sciripple citime all refused nolayout userpex signoff gds drc rule lvs pex sim results report gate recheck unmet release test clean islandload cbsweep pvt speed models tone datasheet datasheet-commit mc mcspeed mcvary noiseseeds switchcurrent

all: signoff

# Layout: every cell from its Magic Tcl script, one GDS a cell (when a block of the run is drawn).
gds: $(if $(LAID),$(GDS)) | nolayout
	$(call user,gds)
$(GDS): $(CELLS_TCL)
	@rm -f $@
	$(KIT) gds
	@touch $@

# The layout steps of a block with a schematic only: none yet; it says so (a user's block: its own steps say).
nolayout:
	$(call user,nolayout)

# DRC on every cell: Magic drc(full) and the KLayout deck with FEOL and BEOL on; 0 or fail.
drc: $(if $(LAID),$(GDS)) | nolayout
	$(if $(LAID),$(KIT) drc,@true)
	$(call user,drc)

# The layout rule in Magic Tcl: the switch sits inside the deep n-well and its guard ring.
rule: $(if $(LAID),$(GDS)) | nolayout
	@for b in $(LAID); do echo "$(KIT) rule $$b"; $(KIT) rule $$b || exit 1; done
	$(call user,rule)

# LVS: Magic extraction against the schematic in netgen; unique match, no property errors.
lvs: $(if $(LAID),$(GDS)) $(CELLS_SPICE) | nolayout
	@for b in $(LAID); do echo "$(KIT) lvs $$b"; $(KIT) lvs $$b || exit 1; done
	$(call user,lvs)

# PEX: Magic extraction with parasitic capacitance, the netlist the benches also run.
pex: $(PEX) userpex
userpex:
	$(call user,pex)
$(BUILD)/pex/%.spice: $(GDS) kit/pex.tcl kit/magic/extract.tcl
	$(KIT) pex $*

# Benches, short form: each block on the views it has (spec/views.tsv) at every corner, and the ideal.
sim: $(PEX) userpex
	@for b in $(BLOCKS); do echo "$(KIT) sim $$b"; $(KIT) sim $$b || exit 1; done

# The current plan's figures into $(BUILD)/report/results.tsv; report.md from them and the sign-off files.
results:
	$(KIT) results
report:
	$(KIT) report

# The figures against spec/ and the ledger of requirements (spec/requirements.tsv); numpy's second reading of every figure.
gate:
	$(KIT) gate
recheck:
	@$(KIT) recheck

# The recheck's verdict goes into report.md whether it passes or not; its failure still stops sign-off.
signoff: drc rule lvs
	$(MAKE) --no-print-directory sim
	$(MAKE) --no-print-directory results
	@$(MAKE) --no-print-directory recheck; rc=$$?; $(MAKE) --no-print-directory report && exit $$rc
	$(MAKE) --no-print-directory gate

# The one list: every line of the ledger of requirements (spec/requirements.tsv) not yet built or met.
unmet:
	@$(KIT) unmet

# Refuses, printing the one list, while it holds a line; else copies this commit's report into
# $(BUILD)/release/<commit>/ (nothing is pushed or tagged). Run after `make signoff` at a clean HEAD.
release:
	$(KIT) release

test: signoff
	tclsh tests/all.tcl

# The datasheets (kit/datasheet.tcl, datasheet/): after sign-off, BUILD/datasheet/<block>.md for each block of the
# run, with its plots (gnuplot, KLayout) each beside its data file in BUILD/datasheet/<block>/. datasheet-commit
# (every signed-off block, as `make test` covers them) copies them into datasheets/, the committed ones, and the
# central block's first table into README.md; tests/datasheet.test holds the committed ones against each run.
datasheet: signoff
	$(KIT) datasheet
datasheet-commit: datasheet
	$(KIT) datasheet-commit

# The model benches (spec/models.tsv, kit/model.tcl): the switch model of VLSI Data Conversion Circuits
# (Lecture 6, Distortion in a Sampling Switch; Lecture 7, Gate Boosted Switches - 1) against the simulator on the
# schematics, into $(BUILD)/report/models.tsv and models.md, then numpy's reading (models-recheck.txt).
# MODEL="hd ..." runs those (and the fits they need). tests/models.test runs them all in `make test`.
MODEL ?=
models:
	$(KIT) model $(MODEL)
	@test -n "$(PYTHON)" || { echo "nokit: no python3 with numpy and KLayout's Python module"; exit 1; }
	@$(PYTHON) checker/models.py $(if $(MODEL),--only "$(MODEL)") > $(BUILD)/report/models-recheck.txt; rc=$$?; \
		tail -1 $(BUILD)/report/models-recheck.txt; grep '^DISAGREE' $(BUILD)/report/models-recheck.txt; exit $$rc

# The switch's HD3 against the current it carries, by transient on th_boot's switch alone (ideal gate and C,
# bench-side): the record's r2 over A, C and the tone, a line in C w / A whose slope is rfit's rho_abs again
# (studies/switch_current.tcl; SWITCHCURRENT='-corners tt,ss,ff'; after make models).
SWITCHCURRENT ?=
switchcurrent:
	tclsh studies/switch_current.tcl $(SWITCHCURRENT)

# Where FIN's harmonics fold at fs, and their bins in the short form's record; an overlap is refused (exit 1).
tone:
	@$(KIT) tone $(FIN)

# Studies of th_boot's boosted node on its extraction (studies/, outputs in $(BUILD)/studies/; JOBS workers, 3
# when unset): the island's load by net pair and by cause, cross-checked by simulation; and Cb swept beside its
# tenth, with the window of the issue checked (CBSWEEP passes options: -cb "fF ..." -ride "fF ..." -scale
# "A-B=F ..." -move "A-B=NET ..." -corners tt,ss,ff -full -tag NAME).
islandload: $(BUILD)/pex/th_boot.spice
	tclsh studies/island_load.tcl
cbsweep: $(BUILD)/pex/th_boot.spice
	tclsh studies/cb_sweep.tcl $(CBSWEEP)
# Each block of the run over its family's whole grid of process, temperature and supply (spec/<family>/grid.tsv;
# kit/pvt.tcl), into $(BUILD)/report/pvt-<block>.tsv and .md; it fails when a row's worst point is not a corner of the
# family's table, which CI runs. th_boot, in the run, also beyond its specification: hot fast-NMOS corners at VDD
# +-10% on its extraction (studies/pvt.tcl; gates nothing).
pvt: $(if $(filter th_boot,$(BLOCKS)),$(BUILD)/pex/th_boot.spice)
	$(if $(filter th_boot,$(BLOCKS)),tclsh studies/pvt.tcl)
	@for b in $(BLOCKS); do echo "$(KIT) pvt $$b"; $(KIT) pvt $$b || exit 1; done
# A benchmark, not a test: the kit's sim of th_boot, every run forced (RERUN=1), against bare ngspice (xargs
# -P JOBS) on the same decks, the ratio over repeats (SPEED='-repeats 5'; JOBS workers, else nproc).
speed: $(BUILD)/pex/th_boot.spice
	tclsh studies/speed.tcl $(SPEED)

# A benchmark, not a test: CI's wall time, .ci/run on a fresh clone of HEAD with an empty HOME, pinned to two cores
# (CITIME='-cores 0,1'), appended to studies/ci_time.tsv; commit that record (tests/ledger.test holds its newest line
# to 60 minutes on 2 cores).
citime:
	tclsh studies/ci_time.tcl $(CITIME)

# The ripple row of sc_int on its variants (studies/sci_ripple.tcl, spec/sci/ripple_attempts.tsv): each line's
# netlist through the kit's benches, every measured field held against the file (SCIRIPPLE='-attempts vssref_clk',
# '-corners hh,ll', '-write'; JOBS workers, 2 when unset).
SCIRIPPLE ?=
sciripple:
	tclsh studies/sci_ripple.tcl $(SCIRIPPLE)

# Monte Carlo (spec/mc.tsv, kit/mc.tcl), a die a draw: the corner is the die's process point, the draw its devices'
# mismatch (the corner's Monte Carlo section of spec/corners.tsv). MC_DRAWS draws (unset: the mission's 500,
# spec/mc.tsv draws_make) of every row of the block on MC_VIEWS (default `last`: its extraction when it is laid out,
# else its schematic; "pex sch" both) at
# MC_CORNERS (default make: the typical corner, and each row's worst corner in this run's results, so the sim and
# results stages run first; or a comma list of corners and worst), draw i at seed 1000 + i, chunks of draws in one
# ngspice process each over JOBS workers (else nproc). Into $(BUILD)/report/mc.tsv (every draw), mc-yield.tsv and
# mc.md (yield, mean, sigma, margin, worst draw and the command that reruns it). MC_KEEP=1 keeps every draw's
# waveforms and has numpy read them all (checker/mc.py). CI runs 30 draws at tt on both views and at ss on the
# extraction in make test (tests/mc.test).
MC_DRAWS   ?=
MC_VIEWS   ?= last
MC_CORNERS ?= make
MC_KEEP    ?=
comma := ,
MC_WORST = $(filter make worst,$(subst $(comma), ,$(MC_CORNERS)))
# What a draw varies, measured on twin devices (studies/mc_vary.tcl), once a build: mc.md and the datasheet quote it.
MC_VARY := $(BUILD)/studies/mc_vary/vary.tsv
$(MC_VARY): studies/mc_vary.tcl
	tclsh studies/mc_vary.tcl $(MCVARY)
mc: $(if $(MC_WORST),sim,$(if $(filter pex last,$(MC_VIEWS)),$(PEX))) | $(MC_VARY)
	$(if $(MC_WORST),$(KIT) results)
	@for b in $(BLOCKS); do echo "$(KIT) mc $$b $(MC_VIEWS) --corners $(MC_CORNERS) --draws $(or $(MC_DRAWS),make)$(if $(MC_KEEP), --keep)"; \
		$(KIT) mc $$b $(MC_VIEWS) --corners $(MC_CORNERS) --draws $(or $(MC_DRAWS),make)$(if $(MC_KEEP), --keep) || exit 1; done
	$(if $(MC_KEEP),@$(PYTHON) checker/mc.py > $(BUILD)/report/mc-recheck.txt; rc=$$?; tail -1 $(BUILD)/report/mc-recheck.txt; grep '^DISAGREE' $(BUILD)/report/mc-recheck.txt; exit $$rc)

# A benchmark, not a test: Monte Carlo draws in a loop inside one ngspice process (the library loaded once) against
# one process a draw, on the same decks and workers; draws per second and the ratio (MCSPEED='-draws 8').
mcspeed: $(BUILD)/pex/th_boot.spice
	tclsh studies/mc_speed.tcl $(MCSPEED)
# What a draw of the model library moves (tt, tt_mm, mc, mc with MC_MM_SWITCH=1): spreads, twins' correlation, repeats.
mcvary:
	tclsh studies/mc_vary.tcl $(MCVARY)
# The noise benches' held-noise reading over noise seeds (20 on each block and view at tt, every corner at the first,
# 200 on the ideal): the spread benches/noise_tol.tsv's windows are set from (NOISESEEDS='-seeds 20 -ideal 200').
noiseseeds: $(PEX)
	tclsh studies/noise_seeds.tcl $(NOISESEEDS)

clean:
	rm -rf $(BUILD)

endif
