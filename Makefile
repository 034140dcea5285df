# ============================================================================
# Makefile                views, tests and sign-off of matchcells
# ============================================================================
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD  ?= build
CONFIG := signoff/matchcells.toml

.PHONY: all views signoff test pytest pending commit-views clean

all: views signoff

# every view of every catalogued cell
views:
	$(PYTHON) -m matchcells.build $(BUILD)

signoff: views
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "---- signoff/pending: items not met or not built yet ----"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

test: pytest signoff pending

# copy freshly built netlists and LEFs over the committed ones
commit-views: views
	cp $(BUILD)/netlist/*.spice netlist/
	cp $(BUILD)/lef/*.lef lef/

clean:
	rm -rf $(BUILD)
