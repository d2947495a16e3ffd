# CLAMON build and test
PYTHON := .venv/bin/python
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CORNER ?= tt

.PHONY: all netlists venv test pending bench plots clean logic logic-synth logic-lint blocks-tt crossings

all: netlists

# Netlist each leaf schematic
build/cells/%.spice: cells/%.sch xschemrc $(wildcard sym/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

venv: .venv/bin/activate

.venv/bin/activate: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Unit tests, then the whole sign-off
test: netlists venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/clamon.toml

# One bench at one corner while working, e.g. make bench BENCH=vco CORNER=ss
bench: netlists venv
	signoff sim signoff/clamon.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Datasheet plots from the last bench runs at tt (make bench BENCH=vco, settle and loop first)
RUNS := build/signoff
plots: venv
	@mkdir -p doc/plots
	$(PYTHON) -m clamon.plots tuning $(RUNS)/clamon.sim.vco/spec/vco/tt/tuning.csv doc/plots/tuning_tt.png --title "Ring bands at tt (bench vco, schematic)"
	$(PYTHON) -m clamon.plots response $(RUNS)/clamon.sim.settle/spec/settle/tt/response.csv doc/plots/settle_tt.png --title "Settling run at tt (bench settle, behavioural ring and divider)"
	$(PYTHON) -m clamon.plots response $(RUNS)/clamon.sim.loop/spec/loop/tt/response.csv doc/plots/loop_step_tt.png --title "100 ps step at tt (bench loop, transistors)"
# Fine steps of every code at tt, from make bench BENCH=interp CORNER=tt
	$(MAKE) --no-print-directory fine-steps-plot

# Logic bench outside signoff, into build/logic
logic: venv
	$(PYTHON) -m clamon logic

# Read and synthesise the RTL with Yosys's generic cells, and print the cell count
logic-synth:
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top clamon_logic; synth -top clamon_logic; tee -o build/logic/synth_stat.txt stat"
	@grep -E "cells$$" build/logic/synth_stat.txt

# Lint the RTL with every Verilator warning
logic-lint:
	verilator --lint-only -Wall --top-module clamon_logic rtl/*.sv

# Typical block figures for the logic bench until the model bench writes measured ones
blocks-tt: venv
	$(PYTHON) -m clamon.planned tests/cases/blocks_tt.json

# Corner crossings, outside CI: each block's shortest bench once at each crossing (about 80 CPU-minutes).
# Run two side by side with make -j2 crossings. A run whose printout exists is not repeated, so remove
# build/crossings to start again. A failed run keeps its printout and fails the target at the end.
CROSSING_BENCHES := vco interp divider pump bias
CROSSINGS := ss_cold ff_hot ff_rc_high ss_rc_low
ss_cold := --corner ss --at temp=-40
ff_hot := --corner ff --at temp=125 --at vdd=0.665
ff_rc_high := --corner ff --at res_scale=1.2 --at cap_scale=1.2
ss_rc_low := --corner ss --at res_scale=0.8 --at cap_scale=0.8
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(crossing).txt))

crossings: $(CROSSING_RUNS)
	@failed=$$(grep -L '^exit 0$$' $^); \
	if [ -n "$$failed" ]; then echo "crossing runs that failed or missed a row:" $$failed; exit 1; fi; \
	echo "all $(words $^) crossing runs finished"

# Keep the printout and exit code of one bench at one crossing
build/crossings/%.txt: | netlists venv
	@mkdir -p build/crossings
	@echo "crossing run $*"
	@signoff sim signoff/clamon.toml $(firstword $(subst ., ,$*)) $($(lastword $(subst ., ,$*))) -j 1 \
	  --out build/crossings/$* > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

# Measured tt block figures, from the model bench's run at tt, to set beside the planned ones
# that the logic bench takes from clamon/planned.py
# The run's rows may fail; the figures are taken whenever the measurement itself finished.
TT_RUN := $(RUNS)/clamon.sim.model/spec/model/tt
.PHONY: tt-figures
tt-figures: netlists venv
	rm -f $(TT_RUN)/figures.json
	-signoff sim signoff/clamon.toml model --corner tt
	$(PYTHON) -m clamon.bench_model export $(TT_RUN) build/blocks_tt_measured.json

# Fine steps at every N from 10 to 20 at tt, ss and ff, each at -40 and 125 C, outside CI (66 runs,
# 217 CPU-minutes before the bench's step was cut by about a third). Run three side by side with make -j3 interp-sweep. Each run keeps its
# printout, with the exit code of signoff sim on its last line, in build/interp-sweep/CORNER.TEMP.N.txt;
# a printout that exists is not rerun. A run that misses a row fails the target at the end.
SWEEP_N := 10 11 12 13 14 15 16 17 18 19 20
SWEEP_CORNERS := tt ss ff
SWEEP_TEMPS := -40 125
SWEEP_RUNS := $(foreach corner,$(SWEEP_CORNERS),$(foreach temp,$(SWEEP_TEMPS),$(foreach n,$(SWEEP_N),build/interp-sweep/$(corner).$(temp).$(n).txt)))

# Fail a sweep on any kept printout whose last line is not exit 0: $(1) names the runs
sweep_verdict = @failed=$$(grep -L '^exit 0$$' $^); \
	if [ -n "$$failed" ]; then echo "$(1) that failed or missed a row:" $$failed; exit 1; fi; \
	echo "all $(words $^) $(1) finished"

# Keep the printout and exit code of one run of bench $(1) at corner $(2), f_out $(3) GHz and
# temperature $(4), in the target, with its run folder beside it
sweep_run = mkdir -p $(dir $@); \
	signoff sim signoff/clamon.toml $(1) --corner $(2) --at fout_ghz=$(3) --at temp=$(4) -j 1 \
	  --out $(basename $@) > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

.PHONY: interp-sweep
interp-sweep: $(SWEEP_RUNS)
	$(call sweep_verdict,sweep runs)

# Keep the printout and exit code of bench interp at one corner, temperature and N (f_out = N x 250 MHz).
# Each run pins its temperature, because the cold rows would otherwise add a -40 C run to every one.
build/interp-sweep/%.txt: | netlists venv
	@echo "sweep run $*"
	@set -- $(subst ., ,$*); \
	$(call sweep_run,interp,$$1,$$(awk "BEGIN {print $$3 * 0.25}"),$$2)

# DNL over the 20 mismatch seeds at every N from 10 to 20 at ss and 125 C, outside CI (11 runs, about 80
# CPU-minutes before the bench was cut by about a fifth). Run three side by side with make -j3 dnl-sweep. Each run keeps its printout, with the
# exit code of signoff sim on its last line, in build/dnl-sweep/ss.N.txt; a printout that exists is not
# rerun. Bench interp_mismatch refuses every corner but ss.
DNL_RUNS := $(foreach n,$(SWEEP_N),build/dnl-sweep/ss.$(n).txt)

.PHONY: dnl-sweep
dnl-sweep: $(DNL_RUNS)
	$(call sweep_verdict,DNL runs)

# Keep the printout and exit code of bench interp_mismatch at ss and one N
build/dnl-sweep/%.txt: | netlists venv
	@echo "DNL run $*"
	@set -- $(subst ., ,$*); \
	$(call sweep_run,interp_mismatch,$$1,$$(awk "BEGIN {print $$2 * 0.25}"),125)

# Two further draws of the pump, bias and presets copies, seeds 2 and 3, through benches pump_mismatch and model
# at tt, ss and ff, outside CI (12 runs, about 6 to 10 CPU-minutes each). Run six side by side with
# make -j6 mismatch-draws. Each run keeps its printout, with the exit code of signoff sim on its last line, in
# build/mismatch-draws/BENCH.CORNER.SEED.txt; a printout that exists is not rerun. A run that misses a row
# fails the target at the end.
DRAW_SEEDS := 2 3
DRAW_RUNS := $(foreach bench,pump_mismatch model,$(foreach corner,tt ss ff,$(foreach seed,$(DRAW_SEEDS),build/mismatch-draws/$(bench).$(corner).$(seed).txt)))

.PHONY: mismatch-draws
mismatch-draws: $(DRAW_RUNS)
	$(call sweep_verdict,mismatch draws)

# Keep the printout and exit code of one bench at one corner and seed
build/mismatch-draws/%.txt: | netlists venv
	@echo "mismatch draw $*"
	@mkdir -p $(dir $@)
	@set -- $(subst ., ,$*); \
	signoff sim signoff/clamon.toml $$1 --corner $$2 --at mismatch_seed=$$3 -j 1 --out $(basename $@) > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

# Tables of the two sweeps as CSV (make interp-sweep and dnl-sweep first)
.PHONY: sweep-tables
sweep-tables: venv
	$(PYTHON) -m clamon.sweep_table build/interp-sweep build/dnl-sweep doc/monitor_sweep.csv doc/monitor_dnl_sweep.csv

# Phase noise by source at tt from the last jitter bench run (make bench BENCH=jitter CORNER=tt first)
.PHONY: jitter-plot
jitter-plot: venv
	@mkdir -p doc/plots
	$(PYTHON) -m clamon.plots phase_noise $(RUNS)/clamon.sim.jitter/spec/jitter/tt/phase_noise.csv doc/plots/phase_noise_tt.png --title "Phase noise at 5 GHz, tt: estimate from simulated ISF and device noise (bench jitter, schematic)"

# Block diagram of the datasheet
.PHONY: diagram
diagram: venv
	@mkdir -p doc/plots
	$(PYTHON) -m clamon.diagram doc/plots/block_diagram.png

# Results tables of doc/datasheet.md and the README from the values of a whole signoff run, e.g.
# make datasheet VALUES=build/signoff/clamon/spec/values.csv SOURCE="the CI run of commit 071b821"
# It fails on a row with no figure that signoff/pending does not list.
VALUES ?= build/signoff/clamon/spec/values.csv
.PHONY: datasheet
datasheet: venv
	$(PYTHON) -m clamon.datasheet $(VALUES) --source "$(SOURCE)"
	$(PYTHON) -m clamon.datasheet $(VALUES) --source "$(SOURCE)" --document README.md

# Fine steps of every code at tt from the last interp run (make bench BENCH=interp CORNER=tt first)
INTERP_TT := $(RUNS)/clamon.sim.interp/spec/interp/tt
.PHONY: fine-steps-plot
fine-steps-plot: venv
	@mkdir -p doc/plots
	$(PYTHON) -m clamon.plots fine_steps $(INTERP_TT)_fout_ghz_2.5/steps.csv $(INTERP_TT)_fout_ghz_5.0/steps.csv \
	  doc/plots/fine_steps_tt.png --label "2.5 GHz, N = 10" --label "5.0 GHz, N = 20" \
	  --title "Fine steps at tt (bench interp, schematic, no mismatch)"

# Margins with the wire load of the ring cells and the fine interpolator doubled, outside CI (about 90
# CPU-minutes a load). Run two to four side by side with make -j4 wire-study. Each run keeps its
# printout, with the exit code of signoff sim on its last line, in build/wire-study/LOAD/RUN.txt, where
# RUN is BENCH-CORNER, then f_out in GHz where the bench takes one, then tTEMP and vVDD where a row pins
# the temperature and supply; a printout that exists is not
# rerun. An interp run at ss also runs the cold rows at its f_out, because they name ss and -40 C. At
# tt and ff it pins the corner's own temperature, because signoff would otherwise add a -40 C run
# there too, which no row reads.
WIRE_LOADS := 0.30 0.15
WIRE_CASES := vco-ss interp-ss-4.0 interp-tt-4.0 interp-ss-2.5 interp-ss-5.0 interp-tt-2.5 interp-tt-5.0 \
              loop-ss loop-tt loop-ff vco-tt vco-ff jitter-ss jitter-tt jitter-ff \
              interp_mismatch-ss-2.5 interp_mismatch-ss-5.0 interp-ff-2.5 interp-ff-4.0 interp-ff-5.0 \
              vco-ff-t125-v0.7 vco-ff-t125-v0.735
WIRE_RUNS := $(foreach load,$(WIRE_LOADS),$(foreach case,$(WIRE_CASES),build/wire-study/$(load)/$(case).txt))

.PHONY: wire-study
wire-study: $(WIRE_RUNS)
	@grep -L '^exit 0$$' $^ | sed 's/^/run with a failed row or no figures: /'
	$(PYTHON) -m clamon.wire_study build/wire-study doc/wire_load_study.md

# Keep the printout and exit code of one bench at one corner with both wire loads set to LOAD fF
build/wire-study/%.txt: | netlists venv
	@mkdir -p $(dir $@)
	@echo "wire-study run $*"
	@load=$(patsubst %/,%,$(dir $*)); set -- $(subst -, ,$(notdir $*)); \
	bench=$$1; corner=$$2; at="--at cwire_ring=$${load}f --at cwire_fine=$${load}f"; \
	shift 2; for word in "$$@"; do case $$word in \
	  t*) at="$$at --at temp=$${word#t}";; v*) at="$$at --at vdd=$${word#v}";; *) at="$$at --at fout_ghz=$$word";; esac; done; \
	case $$bench-$$corner in interp-tt) at="$$at --at temp=25";; interp-ff) at="$$at --at temp=-40";; esac; \
	signoff sim signoff/clamon.toml $$bench --corner $$corner $$at -j 1 \
	  --out build/wire-study/$* > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

# Stock OpenROAD flow on the logic into build/flow (17 to 21 CPU-minutes), and a picture of its routed GDS
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
.PHONY: flow flow-plot
flow:
	flow/run.sh

flow-plot:
	@mkdir -p doc/plots
	$(KLAYOUT_PYTHON) flow/plot.py build/flow/results/asap7/clamon_logic/base/6_final.gds doc/plots/routed_logic.png

# Cost of the last whole signoff run, each bench and the whole run as a ratio to bench vco at tt
.PHONY: cost
cost:
	$(PYTHON) -m clamon.cost build/signoff/clamon
