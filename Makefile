# Jeldix: make run   conversion gain across 6.0-8.5 GHz at the typical corner, as a table
#         make check tests, bias map, feedback bench, every sign-off configuration, pending list
# Both install the Python packages they use. The sign-off command `signoff` must be on PATH.

PYTHON   ?= python3
SIGNOFF  ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BAND     := 6.0e9,6.5e9,7.0e9,7.5e9,8.0e9,8.5e9
STAMP    := build/.deps

.PHONY: run check deps test layout biasmap feedback ifnode ifbuf signoff plots pending clean

$(STAMP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scipy matplotlib pytest
	mkdir -p build && touch $@

deps: $(STAMP)

run: $(STAMP)
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=$(BAND) --samples 0
	$(PYTHON) py/cgtable.py build/signoff/jeldix.sim.cg/spec

# The drawn core: build/gds/jeldix_cell.gds and build/gds/jeldix_core.gds from layout/core.py
# (klayout.db with the kit's PCells; the kit's Python caches go under build/, not the kit's tree)
layout:
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/core.py build/gds

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

biasmap: $(STAMP)
	$(PYTHON) py/biasmap.py --cell-ma 1.5 --out build/biasmap --png docs/biasmap.png

feedback: $(STAMP)
	$(SIGNOFF) sim signoff/jeldix.toml feedback --corner tt
	$(PYTHON) py/plot_feedback.py build/signoff/jeldix.sim.feedback/spec/feedback/tt/feedback_ac.txt docs/feedback.png

ifnode: $(STAMP)
	$(SIGNOFF) sim signoff/jeldix.toml ifnode --corner tt

ifbuf: $(STAMP)
	$(SIGNOFF) sim signoff/jeldix.toml ifbuf --corner tt

signoff: $(STAMP)
	@set -e; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending (rows, cells and faults not yet met or built)"
	@cat signoff/pending

plots: $(STAMP)
	$(PYTHON) py/plot_cg.py build/signoff/jeldix/spec docs/cg_band.png

check: test biasmap feedback signoff plots pending

clean:
	rm -rf build
