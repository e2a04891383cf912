VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff's post steps call python3, which must be the environment's
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup layouts check-layout signoff test unit clean study filter-plots starting-point inductor-model \
	sizing sizing-plot bench-sizing p1db-long p1db-holds p1db-cw bias-spread bias-loop

all: layouts check-layout signoff

setup: $(INSTALLED)

$(INSTALLED): pyproject.toml
	PATH='$(SYSTEM_PATH)' python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# inductors: the model library for the rebuilt check and the project's own extraction, which signoff simulates
layouts: $(INSTALLED)
	$(PYTHON) -m heslopecells.build --out build
	$(PYTHON) -m heslopecells.models.inductor --write build/models/inductor2.spice
	$(PYTHON) -m heslopecells.extract.inductor build/gds/inductor_*.gds --out build/extracted

# rewrites the committed model library from the catalogue's inductor sets
inductor-model: $(INSTALLED)
	$(PYTHON) -m heslopecells.models.inductor --write models/inductor2.spice

check-layout: layouts
	$(PYTHON) -m heslopecells.layout_check build/gds/*.gds

# every configuration runs; the target fails if any ends in SIGNOFF FAIL or ERROR
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# output network study: rewrites doc/*.png and cells/equalizer_start*.param
study: filter-plots starting-point

filter-plots: $(INSTALLED)
	$(PYTHON) -m heslopecells.analysis.filters --plot doc/filters.png

starting-point: $(INSTALLED)
	$(PYTHON) -m heslopecells.analysis.starting_point --run build/study/port --write --plot doc/starting_point.png

# optuna sizing study (about an hour on 8 cores): rewrites the .param lines of cells/equalizer.spice and doc/sizing.png
sizing: $(INSTALLED)
	$(PYTHON) -m heslopecells.sizing.study --accept 4 --write --run build/sizing
	$(MAKE) sizing-plot

sizing-plot: $(INSTALLED)
	$(PYTHON) -m heslopecells.sizing.plot build/sizing/trials.jsonl --plot doc/sizing.png

# trials per minute of the trial bench with one model load a corner against a load for every analysis
bench-sizing: $(INSTALLED)
	$(PYTHON) -m heslopecells.sizing.bench --run build/bench-sizing

# the p1db bench's long sweep, every level from -16 to -2 dBm, at every corner (about 160 core-minutes)
p1db-long: $(INSTALLED)
	signoff sim benches/p1db_long.toml p1db --out build/p1db-long

# the short form's convergence study: its hold against the 1 dB point at three corners
p1db-holds: $(INSTALLED)
	signoff sim signoff/equalizer.toml p1db --corner tt,ss_wbw_m40,ff_bwb_85 --at hold=60,80,100,140,200 \
	  --out build/p1db-holds

# Q1's bias: the mismatch share of each device group (BIAS_GROUPS) at tt and the corner of highest supply,
# and the bias loop's gain and phase margin at every corner
BIAS_GROUPS ?= tests/cases/bias_groups.toml
bias-spread: $(INSTALLED)
	$(PYTHON) -m heslopecells.analysis.bias_spread cells/equalizer.spice --groups $(BIAS_GROUPS) \
	  --corners tt,ss_bww_m40 --samples 100

bias-loop: $(INSTALLED)
	$(PYTHON) -m heslopecells.analysis.bias_loop cells/equalizer.spice
	$(PYTHON) -m heslopecells.analysis.bias_loop cells/equalizer.spice --transient --corners tt,ss_wbb_m40 \
	  --run build/bias_loop_transient

# one level held 4,000 periods, until the bias loop settles, at levels about the 1 dB point (about 100 core-minutes)
p1db-cw: $(INSTALLED)
	signoff sim benches/p1db_cw.toml p1db_cw --corner tt,ss_wbw_m40 --at lev=-30,-16,-13,-12 --out build/p1db-cw

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q --durations=10 tests

# the unit tests run beside the sign-off, so that a 2-core machine keeps both cores busy
test: $(INSTALLED)
	$(MAKE) -j2 --output-sync=target unit check-layout signoff

clean:
	rm -rf build spec
