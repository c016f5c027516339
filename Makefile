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

.PHONY: all rtl layout test unit signoff pending ripple plots lock-range layout-plots clean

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

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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

lock-range: rtl
	$(SIGNOFF) sim benches/records.toml lock_232 lock_248 --corner tt -j 2

plots: ripple
	$(SIGNOFF) sim signoff/escort_lock.toml bands --corner tt
	$(PYTHON) benches/plots.py bands $(BANDS_TABLE) doc/bands_tt.png

clean:
	rm -rf $(BUILD) spec
