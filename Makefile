# ---------------------------------------------------------------------------
# Makefile   build and test of escort-lock
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(sort $(wildcard signoff/*.toml))
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

RTL      := rtl/el_search.sv
BUILD    := build
LAYOUTS  := $(patsubst layout/%.py,$(BUILD)/gds/%.gds,$(wildcard layout/el_*.py))

.PHONY: all rtl layout test unit signoff pending ripple plots lock-range layout-plots vco-stress beats-far \
        crossed clean characteristics datasheet-plots lock-plot loop-plot noise-plot \
        lock-record model-record lock-restart-record hold-return spur-mc spur-quad run-cost \
        lock-step-record merge-check divider-method-check

all: rtl layout

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

rtl: $(BUILD)/rtl/el_search.vvp $(BUILD)/rtl/el_search_tb.vvp

$(BUILD)/rtl/el_search.vvp: $(RTL) tb/el_search_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s el_search_cosim $^

$(BUILD)/rtl/el_search_tb.vvp: $(RTL) tb/el_search_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s el_search_tb $^

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: unit signoff pending

unit: all
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations run beside the core's, whose lock runs
# set the wall time, and their logs follow it.
CORE     := signoff/escort_lock.toml
CELLS    := $(filter-out $(CORE),$(CONFIGS))

signoff: all
	@mkdir -p $(BUILD)/logs; status=0; pids=""; \
	for config in $(CELLS); do \
	    $(SIGNOFF) run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CORE) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELLS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Records kept out of CI
# ---------------------------------------------------------------------------

BANDS_TABLE := build/signoff/escort_lock.sim.bands/spec/bands/tt/bands_table.csv

ripple: all
	$(SIGNOFF) sim benches/records.toml ripple --corner tt
	$(PYTHON) benches/plots.py ripple build/ripple/ripple.csv doc/ripple_tt.png

lock-range: all
	$(SIGNOFF) sim benches/records.toml lock_232 lock_248 --corner tt -j 2 --out $(BUILD)/records/lock_range

lock-restart-record: all
	$(SIGNOFF) sim benches/records.toml lock_restart --corner tt --out $(BUILD)/records/lock_restart

plots: ripple
	$(SIGNOFF) sim signoff/escort_lock.toml bands --corner tt
	$(PYTHON) benches/plots.py bands $(BANDS_TABLE) doc/bands_tt.png

layout-plots: doc/el_c2c_layout.png doc/el_qxor_layout.png doc/el_ota_layout.png

# peak device voltages of the running VCO, typical and fast-cold
vco-stress: all
	$(SIGNOFF) sim benches/records.toml vco_stress --corner tt,ff_cold --out $(BUILD)/records/vco_stress

# beats at the largest VCO error from reset and under the start band rule, every corner
beats-far: all
	$(SIGNOFF) sim benches/records.toml beats_far --corner tt,ss_cold,ss_hot,ff_cold \
	    -j 4 --out $(BUILD)/records/beats_far
	$(SIGNOFF) sim benches/records.toml beats_rule --corner tt,ss_cold,ss_hot,ff_cold \
	    -j 4 --out $(BUILD)/records/beats_rule

# Vctrl's return to the hold voltage after en falls, from both ends of its range
hold-return: all
	$(SIGNOFF) sim benches/records.toml hold_return --corner tt,ss_cold,ss_hot,ff_cold \
	    -j 2 --out $(BUILD)/records/hold_return

# each block's shortest bench at the crossed corners
CROSSED_CORNERS := ss_cold_high,ff_hot_low,tt_wcs,tt_bcs,ss_cold_bcs,ff_cold_wcs
CROSSED_BENCHES := bands startup chain restart powerup beats spur loop_ac

crossed: all
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	    --samples 0 --out $(BUILD)/records/crossed

doc/%_layout.png: $(BUILD)/gds/%.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

VALUES   ?= $(BUILD)/signoff/escort_lock/spec/values.csv
RUN_NAME ?= full sign-off run

characteristics:
	@test -f $(VALUES) || { echo "no $(VALUES); set VALUES to a sign-off run's values.csv"; exit 1; }
	$(PYTHON) doc/results_table.py signoff/escort_lock.toml $(VALUES) "$(RUN_NAME)" \
	    --rst "make characteristics VALUES=$(VALUES) RUN_NAME='$(RUN_NAME)'" > doc/characteristics.rst.new
	mv doc/characteristics.rst.new doc/characteristics.rst

# The plots read finished runs only. Their record targets start the runs
# (lock about 30 CPU minutes at tt, model about 9 and loop_ac about 5).
LOCK_RUN    ?= $(BUILD)/records/lock/spec/lock/tt
MODEL_RUN   ?= $(BUILD)/records/model/spec/model/tt
LOOP_AC_RUN ?= $(BUILD)/records/model/spec/loop_ac/tt
MODEL_TEMP  ?= 27

datasheet-plots: lock-plot loop-plot noise-plot

lock-plot:
	$(PYTHON) benches/plots.py lock $(LOCK_RUN) doc/lock_tt.png

loop-plot:
	$(PYTHON) benches/plots.py loop $(MODEL_RUN) $(LOOP_AC_RUN) doc/loop_gain_tt.png

noise-plot:
	$(PYTHON) benches/plots.py noise $(MODEL_RUN) $(MODEL_TEMP) doc/phase_noise_tt.png

lock-record: all
	$(SIGNOFF) sim signoff/escort_lock.toml lock --corner tt --out $(BUILD)/records/lock

# The first 120 ns of a lock bench's deck with every extracted finger and with
# parallel fingers merged (benches/device_merge.py); about 13 CPU minutes.
MERGE_LOCK ?= $(BUILD)/records/lock/spec/lock/tt
merge-check:
	$(PYTHON) tests/cases/make_device_merge_check.py $(MERGE_LOCK) $(BUILD)/merge_check \
	    > tests/cases/device_merge_check.json.new
	mv tests/cases/device_merge_check.json.new tests/cases/device_merge_check.json

# The divider chain delay deck with gear at 2 ps and the trapezoidal rule at
# 4 ps, from lock bench folders of three corners; about 3 CPU minutes.
DIVIDER_FOLDERS ?= $(BUILD)/runs/trap10_tt/spec/lock/tt $(BUILD)/runs/trap10_ss_hot/spec/lock/ss_hot \
                   $(BUILD)/runs/step5_ff_cold/spec/lock/ff_cold
divider-method-check:
	$(PYTHON) tests/cases/make_divider_method_check.py $(BUILD)/divider_check $(DIVIDER_FOLDERS) \
	    > tests/cases/divider_method.json.new
	mv tests/cases/divider_method.json.new tests/cases/divider_method.json

# Lock figures and CPU time against the transient's method and maximum step.
# A run named stepN uses gear and trapN the trapezoidal rule, at N ps. A
# finished run is not made again; each takes about 30 CPU minutes, step5
# about 55.
LOCK_STEP_RUNS ?= $(BUILD)/runs
LOCK_STEPS_TT  ?= step10 trap10 trap20
LOCK_STEPS_FF  ?= step5 step10 trap10 trap20
LOCK_STEPS_SS  ?= trap10
LOCK_STEP_LIST := $(foreach run,$(LOCK_STEPS_TT),$(LOCK_STEP_RUNS)/$(run)_tt) \
                  $(foreach run,$(LOCK_STEPS_FF),$(LOCK_STEP_RUNS)/$(run)_ff_cold) \
                  $(foreach run,$(LOCK_STEPS_SS),$(LOCK_STEP_RUNS)/$(run)_ss_hot $(LOCK_STEP_RUNS)/$(run)_ss_cold)

lock-step-record: all
	for run in $(LOCK_STEP_LIST); do \
	    name=$${run##*/}; corner=$${name#*_}; setting=$${name%%_*}; \
	    step=$$(echo $$setting | tr -d a-z); method=gear; \
	    case $$setting in trap*) method=trap;; esac; \
	    test -f $$run/spec/lock/$$corner/search_record.json || \
	        SIGNOFF_LOCK_METHOD=$$method SIGNOFF_LOCK_STEP_PS=$$step \
	        $(SIGNOFF) sim $(CORE) lock --corner $$corner --out $$run || exit 1; \
	done
	$(PYTHON) tests/cases/lock_step_table.py $(LOCK_STEP_LIST) > tests/cases/lock_step.json.new
	mv tests/cases/lock_step.json.new tests/cases/lock_step.json

model-record: all
	$(SIGNOFF) sim signoff/escort_lock.toml model loop_ac --corner tt -j 2 --out $(BUILD)/records/model

# Model spur over the error spreads of a spur run with mismatch samples at
# tt. Without a finished SPUR_RUN the run is made first, about 5 CPU
# minutes a sample.
SPUR_RUN     ?= $(BUILD)/records/spur_mc
SPUR_SAMPLES ?= 12
SPUR_QUAD    ?= $(BUILD)/records/spur_quad

spur-mc: all
	test -f $(SPUR_RUN)/spec/spur/tt/spur_model.json || \
	    $(SIGNOFF) sim $(CORE) spur --corner tt --samples $(SPUR_SAMPLES) -j 3 --out $(SPUR_RUN)
	$(PYTHON) benches/spur_mc.py $(SPUR_RUN) --text doc/spur_mc.txt --plot doc/spur_mc_tt.png

# spur against reference quadrature error, model slope and one bench run
# with the ref Q source 2 degrees late
spur-quad: all
	$(PYTHON) benches/spur_mc.py $(SPUR_RUN) --sensitivity
	SIGNOFF_REF_Q_SKEW_DEG=2 $(SIGNOFF) sim $(CORE) spur --corner tt --samples 0 --out $(SPUR_QUAD)
	grep -h "spur_dbc\|spur_model_dbc\|ref_q_skew" $(SPUR_QUAD)/spec/spur/tt/command.log

# time of each bench run of a finished sign-off run
COST_RUN ?= $(BUILD)/signoff/escort_lock/spec

run-cost:
	$(PYTHON) benches/run_cost.py $(COST_RUN)

clean:
	rm -rf $(BUILD) spec
