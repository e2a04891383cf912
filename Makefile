PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts check-layout signoff test unit clean study filter-plots starting-point

all: layouts check-layout signoff

layouts:
	$(PYTHON) -m heslopecells.build --out build

check-layout: layouts
	$(PYTHON) -m heslopecells.layout_check build/gds/*.gds

# every configuration runs; the target fails if any ends in SIGNOFF FAIL or ERROR
signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# output network study: rewrites doc/*.png and cells/equalizer_start*.param
study: filter-plots starting-point

filter-plots:
	$(PYTHON) -m heslopecells.analysis.filters --plot doc/filters.png

starting-point:
	$(PYTHON) -m heslopecells.analysis.starting_point --run build/study/port --write --plot doc/starting_point.png

unit:
	$(PYTHON) -m pytest -q tests

test: unit check-layout signoff

clean:
	rm -rf build spec
