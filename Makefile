# SURPA: layouts, netlists, tests and sign-off

VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
CONFIGS = signoff/strongarm_sky130.toml
EXTRACTED = build/extracted

# signoff's post scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout test unit checks signoff clean

all: layout

# create the virtual environment when it is missing or older than pyproject.toml
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# rebuild every layout and netlist from source
layout: $(INSTALLED)
	$(PYTHON) -m surpa.build sky130

test: unit layout checks signoff

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

# own checks on the built views: mirror symmetry of the extracted netlist, the RC offset
# over the layout and its mirror image, and each bench's time step
checks: layout
	signoff extract signoff/strongarm_sky130.toml strongarm strongarm_rc strongarm_mirror
	$(PYTHON) -m surpa.measure.symmetry $(EXTRACTED)/strongarm.spice --pair p:q --pair xp:xq --limit-af 5
	$(PYTHON) -m surpa.measure.rc_offset $(EXTRACTED)/strongarm_rc.spice $(EXTRACTED)/strongarm_mirror.spice
	$(PYTHON) -m pytest -q -m extracted tests/test_timestep.py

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
