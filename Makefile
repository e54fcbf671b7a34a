# SURPA: layouts, netlists, tests and sign-off

VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
KITS = sky130 sg13g2
BLOCKS = strongarm attenuator
CONFIGS = $(foreach kit,$(KITS),signoff/strongarm_$(kit).toml signoff/primitives_$(kit).toml)
EXTRACTED = build/extracted
SG13G2_CELLS = strongarm strongarm_hand strongarm_rc strongarm_mirror attenuator interdigitated_pair \
	common_centroid_pair cross_coupled_pair current_mirror transmission_gate resistor_array guard_ring

# signoff's post scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout views datasheet test unit checks signoff characterise optimise optimise-atten clean

all: layout

# create the virtual environment when it is missing or older than pyproject.toml
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# rebuild every layout and netlist from source, each block's LEF, which signoff holds
# against the committed view, and the own extraction of every SG13G2 cell, which SG13G2
# sign-off simulates
layout: $(INSTALLED)
	for kit in $(KITS); do $(PYTHON) -m surpa.build $$kit || exit 1; done
	for kit in $(KITS); do for block in $(BLOCKS); do \
		$(PYTHON) -m surpa.views.lef --kit $$kit build/$$kit/gds/$$block.gds $$block \
			--out build/$$kit/lef/$$block.lef || exit 1; \
	done; done
	for cell in $(SG13G2_CELLS); do \
		$(PYTHON) -m surpa.extract build/sg13g2/gds/$$cell.gds $$cell build/sg13g2/spice/$$cell.spice \
			build/sg13g2/extracted/$$cell.spice || exit 1; \
	done

# the committed views of every kit: symbols and LEF from the fresh build, and the Verilog
# model from the last make signoff, which must have run on this build
views: layout
	for kit in $(KITS); do \
		$(PYTHON) -m surpa.views.symbol --kit $$kit --out views/$$kit || exit 1; \
		for block in $(BLOCKS); do \
			$(PYTHON) -m surpa.views.lef --kit $$kit build/$$kit/gds/$$block.gds $$block \
				--out views/$$kit/$$block.lef || exit 1; \
		done; \
		$(PYTHON) -m surpa.views.verilog $$kit --report build/signoff/strongarm_$$kit/report.json || exit 1; \
	done

# the datasheets from the last make signoff, with no layout rebuilt since; COMMIT names the
# commit that the sign-off run was made from
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet: $(INSTALLED)
	for kit in $(KITS); do \
		$(PYTHON) -m surpa.views.datasheet --kit $$kit --report build/signoff/strongarm_$$kit/report.json \
			--values build/signoff/strongarm_$$kit/spec/values.csv --out doc/datasheet_strongarm_$$kit.md \
			--commit $(COMMIT) || exit 1; \
	done

test: unit layout checks signoff

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

# own checks on the built views: a pair ring of its own around every pair, the own IHP latch-up
# and wide-metal rules on every SG13G2 layout, mirror symmetry of the extracted netlists, the RC
# offset over the layout and its mirror image, the reduced own extraction against the whole one,
# the resistor array's row on its own netlist, which signoff refuses, each bench's time step, and
# the noise bench's sampled reset noise on node p against kT/C
checks: layout
	for kit in $(KITS); do \
		for cell in strongarm strongarm_hand interdigitated_pair common_centroid_pair; do \
			$(PYTHON) -m surpa.checks.rings build/$$kit/gds/$$cell.gds $$cell --kit $$kit || exit 1; \
		done; \
	done
	for gds in build/sg13g2/gds/*.gds; do \
		$(PYTHON) -m surpa.checks.ihp_rules $$gds $$(basename $$gds .gds) || exit 1; \
	done
	signoff extract signoff/strongarm_sky130.toml strongarm strongarm_rc strongarm_mirror attenuator
	signoff extract signoff/primitives_sky130.toml interdigitated_pair common_centroid_pair
	signoff extract -D own_extraction= signoff/strongarm_sg13g2.toml strongarm --to $(EXTRACTED)/sg13g2
	$(PYTHON) -m surpa.measure.symmetry $(EXTRACTED)/strongarm.spice --pair p:q --pair xp:xq --limit-af 5
	$(PYTHON) -m surpa.measure.symmetry $(EXTRACTED)/sg13g2/strongarm.spice --pair p:q --pair xp:xq --limit-af 5
	$(PYTHON) -m surpa.measure.symmetry $(EXTRACTED)/interdigitated_pair.spice --pair da:db --limit-af 5
	$(PYTHON) -m surpa.measure.symmetry $(EXTRACTED)/common_centroid_pair.spice --pair da:db --pair ga:gb --limit-af 5
	$(PYTHON) -m surpa.measure.rc_offset $(EXTRACTED)/strongarm_rc.spice $(EXTRACTED)/strongarm_mirror.spice
	$(PYTHON) -m surpa.measure.reduction --work build/reduction
	$(PYTHON) -m surpa.measure.standin signoff/primitives_sg13g2.toml resarray_ratio resistor_array \
		build/sg13g2/extracted/resistor_array.spice --work build/standin
	$(PYTHON) -m pytest -q -m extracted tests/test_timestep.py tests/test_extract.py tests/test_noise.py tests/test_mismatch.py \
		tests/test_standin.py

# every configuration runs whole, and the target fails when any run fails; the comparator's
# area is then compared with the bounding boxes
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	for kit in $(KITS); do \
		$(PYTHON) -m surpa.checks.area build/$$kit/gds/strongarm.gds strongarm \
			--report build/signoff/strongarm_$$kit/report.json || status=1; \
	done; \
	exit $$status

# the datasheet's delay against Vid on the extracted comparator, at tt and at the slowest corner
# of each kit; not part of make test
characterise: layout
	for kit in $(KITS); do \
		$(PYTHON) -m surpa.measure.delay_table $$kit --corners tt,ss_cold --out doc/delay_table_$$kit.csv || exit 1; \
	done

# the area search of one kit (make optimise KIT=sg13g2), then its best trials signed off on copies of
# the project until one meets every binding row; not part of make test
KIT ?= sky130
optimise: layout
	$(PYTHON) -m surpa.sizing.search run --kit $(KIT) --trials 100 --seed 1
	$(PYTHON) -m surpa.sizing.search confirm --kit $(KIT)

# the attenuator's area search of one kit (make optimise-atten KIT=sg13g2), then the best trial's
# table; not part of make test
ATTEN_TRIALS ?= 100
optimise-atten: $(INSTALLED)
	$(PYTHON) -m surpa.sizing.atten_search run --kit $(KIT) --trials $(ATTEN_TRIALS) --seed 1
	$(PYTHON) -m surpa.sizing.atten_search best --kit $(KIT)

clean:
	rm -rf build spec
