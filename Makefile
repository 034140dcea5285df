# ============================================================================
# Makefile                views, tests and sign-off of matchcells
# ============================================================================
VENV   ?= .venv
PYTHON := $(VENV)/bin/python
CELLS   = $(shell PYTHONPATH=src $(PYTHON) -m matchcells.build --names 2>/dev/null)
BLOCKS  = ota clockgen biquad

# the sources of this tree win over any installed copy, so a planted fault takes effect
export PYTHONPATH := $(CURDIR)/src
BUILD  ?= build
CONFIG := signoff/matchcells.toml

.PHONY: all views signoff test pytest pending check-matching check-latchup check-hand check-samples crossings margins reference offset \
        thd-long commit-views clean

all: views signoff

# project environment, made on first use
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# every view of every catalogued cell
views: $(VENV)/.installed
	$(PYTHON) -m matchcells.build --out $(BUILD)

# matched sets, dummy rings and guard rings of every built cell
check-matching: views
	$(PYTHON) -m matchcells.checks.matching --each $(foreach cell,$(CELLS) $(BLOCKS),$(BUILD)/gds/$(cell).gds)

# every part of the NMOS Activ within the kit's LU.b distance of a ptap
check-latchup: views
	$(PYTHON) -m matchcells.checks.latchup $(foreach cell,$(CELLS) $(BLOCKS),$(BUILD)/gds/$(cell).gds)

# The drawn biquad's views are named in a run of their own, of the drawn checks only;
# the whole run after it holds the biquad's rows to its schematic (see the configuration).
DRAWN := -D drawn=-drawn -D biquad_gds=$(BUILD)/gds/biquad.gds -D biquad_lef=lef/biquad.lef

signoff: views
	signoff run $(CONFIG) $(DRAWN) --only drc,lvs,pex,lef,rebuilt
	signoff run $(CONFIG)

# OTA gain and offset against their hand values, after a signoff run
# HAND_OPTIONS adds options to the run, for example --periods 2 for a short settle
check-hand: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.ota_checks hand --values $(BUILD)/signoff/matchcells/spec/values.csv $(HAND_OPTIONS)

# the short offset row's samples against the first ones of the full row, after a signoff run
check-samples: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.first_samples --values $(BUILD)/signoff/matchcells/spec/values.csv

# OTA benches and saturation margins at the CI corners and the crossings,
# several CPU minutes each, so neither is part of make test
crossings: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.crossings run

margins: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.crossings margins

# zero-input offset of the drawn biquad on its extraction and on its schematic at tt,
# about 12 CPU minutes, not part of make test
offset: views
	signoff sim $(CONFIG) $(DRAWN) biquad_offset --corner tt --out $(BUILD)/signoff/offset-extracted
	signoff sim $(CONFIG) biquad_offset --corner tt --schematic --out $(BUILD)/signoff/offset-schematic

# z-domain corner and DC gain of the biquad's capacitor counts
reference: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.biquad_reference write benches/biquad_reference.toml

# biquad THD on a 128-point record at tt, about 6 CPU minutes, not part of make test
thd-long: $(VENV)/.installed
	$(PYTHON) -m matchcells.characterise.thd long

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q

pending:
	@echo "---- signoff/pending: items not met or not built yet ----"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

test: pytest check-matching check-latchup signoff check-hand check-samples pending

# copy freshly built netlists and LEFs over the committed ones
commit-views: views
	cp $(BUILD)/netlist/*.spice netlist/
	cp $(BUILD)/lef/*.lef lef/

include src/matchcells/sizing/gmid.mk

clean:
	rm -rf $(BUILD)
