# SURPA: layouts, netlists, tests and sign-off

PYTHON ?= python3
CONFIGS = signoff/strongarm_sky130.toml
SOURCES = $(shell find surpa -name '*.py' -o -name '*.j2') designs/strongarm_sky130.toml

.PHONY: all layout test unit checks signoff clean

all: layout

# rebuild every layout and netlist from source
layout:
	$(PYTHON) -m surpa.build sky130

test: unit layout checks signoff

unit:
	$(PYTHON) -m pytest -q

# own checks on the built views: mirror symmetry of the extracted netlist
checks: layout
	signoff extract signoff/strongarm_sky130.toml strongarm
	$(PYTHON) -m surpa.measure.symmetry build/extracted/strongarm.spice --pair p:q --pair xp:xq --limit-af 5

# every configuration runs whole, and the target fails when any run fails
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
		name=$$(basename $$config .toml); \
		$(PYTHON) -m surpa.checks.area build/sky130/gds/strongarm.gds strongarm \
			--report build/signoff/$$name/report.json || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
