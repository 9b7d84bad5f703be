# wharfrect

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUN_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sensitivity gmid benches benches-fresh match match-board pair-sweep vout-cap crossings overload-start mid-start rtl layout layout-png logic flow test check signoff clean

all: sensitivity

# main job: the sensitivity bench at the typical corner
sensitivity: rtl
	$(SIGNOFF) sim signoff/wharfrect.toml sensitivity --corner tt

gmid:
	$(PYTHON) tools/gmid.py

benches:
	$(PYTHON) tools/make_benches.py

# conjugate match of each boost-bench chain at tt, from the board's present values
match:
	$(PYTHON) tools/find_match.py igr --lser 76.8e-9 --cshunt 0.569e-12 --vpre 2.93
	$(PYTHON) tools/find_match.py diode --lser 205.5e-9 --cshunt 0.137e-12 --vpre 5.55

# product board: the macro on the drawn core's extraction, which a signoff sim
# of the sensitivity bench leaves behind
match-board:
	$(PYTHON) tools/find_match.py macro --corner ss_cold --lser 76.05e-9 --cshunt 0.4656e-12 --vpre 1.64 \
		--core build/signoff/wharfrect.sim.sensitivity/netlists/igr_core.spice

pair-sweep:
	$(PYTHON) tools/pair_sweep.py

vout-cap:
	$(PYTHON) tools/vout_cap.py

# each block's bench at the crossings of the ranges, outside CI; writes doc/crossings_results.rst
crossings: rtl layout
	$(PYTHON) tools/crossings.py

# the whole macro's dead start at +10 dBm at every corner, outside CI; writes doc/overload_start_results.rst
overload-start: rtl layout
	$(PYTHON) tools/overload_start.py

# the same start at -5 dBm at ss_cold, outside CI; writes doc/dead_start_m5dbm_results.rst
mid-start: rtl layout
	$(PYTHON) tools/overload_start.py --dbm -5 --stop 60u --corner ss_cold

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv tools/synth_sequencer.py tools/verilog2spice.py
	$(PYTHON) tools/synth_sequencer.py

# drawn rectifier core
layout: build/gds/igr_core.gds

build/gds/igr_core.gds: layout/igr_core.py
	$(PYTHON) layout/igr_core.py

layout-png: build/gds/igr_core.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py build/gds/igr_core.gds doc/igr_core.png

logic:
	$(PYTHON) bench/logic

flow:
	bash tools/flow_sequencer.sh

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(RUN_CONFIGS); do \
		echo "make: signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# build from source, run the tests, then sign-off on every configuration
check: benches-fresh rtl test signoff

benches-fresh:
	$(PYTHON) tools/make_benches.py
	git diff --exit-code -- bench/*.sp || { echo "make: committed decks differ from tools/make_benches.py"; exit 1; }

clean:
	rm -rf build .pytest_cache
