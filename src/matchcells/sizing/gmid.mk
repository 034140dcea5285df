# ============================================================================
# gmid.mk                 gm/ID table target for the Makefile
# ============================================================================
GMID_TABLES := src/matchcells/sizing/tables

.PHONY: gmid

# tables from fresh ngspice sweeps, committed with the sources
gmid: $(VENV)/.installed
	$(PYTHON) -m matchcells.sizing.gmid $(GMID_TABLES)
