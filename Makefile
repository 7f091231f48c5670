# Jeldix: make run   conversion gain across 6.0-8.5 GHz at the typical corner, as a table
#         make check tests, the drawn core's GDS, bias map, feedback bench, every sign-off
#                    configuration, plots, pending list
# Outside CI: make crossings (the range crossings, docs/crossings.md), make dr2 (gate lines against
#         lumped sections), make mismatch (cell rest currents, isolation and gain over 8 samples),
#         make noise (the noise-figure estimate from .noise, with its calibration), make feedthrough
#         (the RF-to-IF feedthrough at the IF frequency, five corners), make ground (isolation and
#         return loss with vss behind ground leads, five corners), make lp2 (Lp2 swept at tt and
#         ss_hot), make dr19 (the fill's effect at tt); make datasheet redraws the datasheet's
#         plots and tables from the signoff run's folder (make check does it after the run)
# Both install the Python packages they use. The sign-off command `signoff` must be on PATH.

PYTHON   ?= python3
SIGNOFF  ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BAND     := 6.0e9,6.5e9,7.0e9,7.5e9,8.0e9,8.5e9
STAMP    := build/.deps
JOBS     ?= 2

.PHONY: run check deps test layout extracted layout-png model biasmap feedback ifnode ifbuf signoff plots pending clean \
        crossings dr2 dr19 dr21 mismatch noise feedthrough ground datasheet lp2

$(STAMP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scipy matplotlib pytest pytest-xdist klayout
	mkdir -p build && touch $@

deps: $(STAMP)

run: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=$(BAND) --samples 0
	$(PYTHON) py/cgtable.py build/signoff/jeldix.sim.cg/spec signoff/jeldix.toml

# The drawn blocks: layout/BLOCK.py draws build/gds/drawn/ (klayout.db with the kit's PCells; the
# kit's Python caches go under build/, not the kit's tree); layout/fill.py runs the kit's filler
# on it into build/gds/jeldix_BLOCK.gds, the GDS that every check reads, and writes two copies
# for extraction and comparison (the metal fill as drawn floating metal; the block unfilled);
# layout/lef.py writes its abstract build/lef/jeldix_BLOCK.lef
GDS    := build/gds
BLOCKS := core bias
layout:
	for b in $(BLOCKS); do PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/$$b.py $(GDS)/drawn || exit 1; done
	cp $(GDS)/drawn/jeldix_cell.gds $(GDS)/jeldix_cell.gds
	for b in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/fill.py $(GDS)/drawn/jeldix_$$b.gds $(GDS)/jeldix_$$b.gds \
	    --floating $(GDS)/floating/jeldix_$$b.gds --unfilled $(GDS)/unfilled/jeldix_$$b.gds || exit 1; \
	  $(PYTHON_EXE) layout/lef.py $(GDS)/jeldix_$$b.gds build/lef/jeldix_$$b.lef --cell jeldix_$$b || exit 1; \
	done

# The netlists that the rows simulate. Magic's capacitance-only extraction of the filled core
# with its metal fill drawn as floating metal (build/gds/floating/, from make layout: signoff
# extract on a copy of signoff/jeldix_core.toml that names that GDS and no `extracted` file, so
# it gives Magic's own netlist in build/extracted/); the fill's 8,500 floating nets folded into
# the nets' capacitances (py/foldfloat.py, exact for capacitors) into build/folded/, which
# signoff/jeldix_core.toml simulates; and with each RF transistor's 20 parallel single fingers
# merged into the drawn 20-finger device (py/mergefingers.py) into build/merged/, which
# signoff/jeldix.toml simulates. None is committed.
extracted: layout
	mkdir -p build/extract
	for b in $(BLOCKS); do \
	  sed -e "s#^layout = .*#layout = \"$(GDS)/floating/jeldix_$$b.gds\"#" -e '/^extracted = /d' \
	    -e '/^lef = /d' -e '/^density = /d' signoff/jeldix_$$b.toml > build/extract/jeldix_$$b.toml || exit 1; \
	  $(SIGNOFF) extract build/extract/jeldix_$$b.toml jeldix_$$b || exit 1; \
	  OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) py/foldfloat.py \
	    build/extracted/jeldix_$$b.spice build/folded/jeldix_$$b.spice || exit 1; \
	  $(PYTHON) py/mergefingers.py build/folded/jeldix_$$b.spice build/merged/jeldix_$$b.spice || exit 1; \
	done

# The Verilog-A model: build/model/jeldix.osdi from model/jeldix.va (OpenVAF; never committed).
# signoff's bench `model` (py/modelbench.py) loads it.
model: build/model/jeldix.osdi

build/model/jeldix.osdi: model/jeldix.va
	mkdir -p build/model
	openvaf model/jeldix.va -o $@

# A small picture of the drawn core for the docs (layout/plot.py, the kit's layer colours), without
# its fill, which would hide the floorplan
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(GDS)/unfilled/jeldix_core.gds docs/core.png

# The tests, four workers side by side (pytest-xdist); each test that runs a bench runs its own
test: $(STAMP) extracted
	$(PYTHON) -m pytest -q -n 4 tests

biasmap: $(STAMP)
	$(PYTHON) py/biasmap.py --cell-ma 1.5 --out build/biasmap --png docs/biasmap.png

feedback: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml feedback --corner tt
	$(PYTHON) py/plot_feedback.py build/signoff/jeldix.sim.feedback/spec/feedback/tt/feedback_ac.txt docs/feedback.png

ifnode: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml ifnode --corner tt

ifbuf: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml ifbuf --corner tt

# Both configurations side by side (the core's DRC, LVS and extraction are single-threaded and
# short beside the models configuration's benches); each one's output is printed when it ends,
# from build/signoff_NAME.log, and the target fails when either fails
signoff: $(STAMP) extracted model
	@mkdir -p build; rm -f build/signoff_*.rc build/signoff_*.log; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( $(SIGNOFF) run $$c > build/signoff_$$n.log 2>&1; echo $$? > build/signoff_$$n.rc ) & \
	done; wait; rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== $(SIGNOFF) run $$c"; cat build/signoff_$$n.log; \
	  test "$$(cat build/signoff_$$n.rc)" = 0 || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (rows, cells and faults not yet met or built)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: nothing is pending)"; fi

# Every plot and generated table of the docs (after make signoff): the drawn core's picture and
# the datasheet's curves and row table
plots: layout-png datasheet

# The datasheet's plots and its row table, redrawn from the sign-off run's folder
# build/signoff/jeldix (make signoff leaves it; this target does not start the run):
# docs/cg_band.png (py/plot_cg.py), docs/sp_band.png, docs/wake.png and docs/model_band.png
# (py/plot_datasheet.py), the table of every row at each corner in README.md and
# docs/datasheet.md (py/rowtable.py, between its markers), and the datasheet's table of the
# model's figures at each corner (py/modeltable.py, between its markers), and the core's pin table
# with each pin's lead budget (py/pintable.py, from build/gds/jeldix_core.gds and ip/leads.sp)
DSRUN := build/signoff/jeldix
datasheet: $(STAMP)
	@test -d $(DSRUN)/spec || { echo "datasheet: no sign-off run in $(DSRUN) (run: signoff run signoff/jeldix.toml)"; exit 1; }
	$(PYTHON) py/plot_cg.py $(DSRUN)/spec docs/cg_band.png signoff/jeldix.toml
	$(PYTHON) py/plot_datasheet.py $(DSRUN) docs
	$(PYTHON) py/rowtable.py $(DSRUN)/spec signoff/jeldix.toml --into README.md docs/datasheet.md
	$(PYTHON) py/modeltable.py $(DSRUN)/spec signoff/jeldix.toml --into docs/datasheet.md
	$(PYTHON) py/pintable.py build/gds/jeldix_core.gds --into docs/datasheet.md

check: extracted test biasmap feedback signoff plots pending

# The crossings that the ranges allow, each block's shortest bench once (outside CI): (a) fast and
# hot at low supply, the locked ff_hot corner at 1.08 V; (b) passives against transistors, the
# four corners of tests/crossings/crossings.toml. Every run is recorded, failures too: its folder
# under build/crossings/ holds the command and its exit status, and py/crossings.py writes
# docs/crossings.md from them. The target fails after writing the table if any run failed.
XBAND := 6.0e9,7.0e9,8.5e9
XPV   := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
XCFG  := tests/crossings/crossings.toml
XRUNS := a_cg a_rest b_cg b_rest
crossings: $(STAMP) extracted
	rm -rf build/crossings && mkdir -p build/crossings
	@run() { d=build/crossings/$$1; shift; set -- "$$@" --out $$d; echo "== $$*"; mkdir -p $$d; \
	  "$$@"; rc=$$?; printf '%s\n' "$$*" > $$d/command; echo $$rc > $$d/status; }; \
	run a_cg   $(SIGNOFF) sim signoff/jeldix.toml cg --corner ff_hot --at vdd=1.08 --at frf=$(XBAND) --samples 0 -j 3; \
	run a_rest $(SIGNOFF) sim signoff/jeldix.toml sp pd wake stab --corner ff_hot --at vdd=1.08 --samples 0 -j 3; \
	run b_cg   $(SIGNOFF) sim $(XCFG) cg --corner $(XPV) --at frf=$(XBAND) --samples 0 -j 3; \
	run b_rest $(SIGNOFF) sim $(XCFG) sp pd wake stab --corner $(XPV) --samples 0 -j 3
	$(PYTHON) py/crossings.py $(addprefix build/crossings/,$(XRUNS)) > build/crossings/crossings.md
	cp build/crossings/crossings.md docs/crossings.md
	@for r in $(XRUNS); do test "$$(cat build/crossings/$$r/status)" = 0 || \
	  { echo "crossings: run $$r exited $$(cat build/crossings/$$r/status) (docs/crossings.md)"; exit 1; }; done

# DR-2: LO-to-RF isolation with the real gate lines against lumped sections, at tt (outside CI);
# on the schematic core, whose tap sizes the deck varies (an extracted core has them fixed)
dr2: extracted
	$(SIGNOFF) sim signoff/jeldix.toml dr2 --corner tt --schematic

# DR-21: the core's RF transistors as signoff's finger-by-finger extraction gives them (20 single
# fingers a device) against the merged extraction that the rows use, at tt (outside CI): cg at
# 6.0, 7.0 and 8.5 GHz and sp on each; build/dr21/dr21.md (py/dr21.py). The finger-by-finger runs
# use a copy of signoff/jeldix.toml without its `extracted` key.
DR21 := build/dr21
dr21: $(STAMP) extracted
	rm -rf $(DR21) && mkdir -p $(DR21)
	sed '/^extracted = /d' signoff/jeldix.toml > $(DR21)/jeldix.toml
	$(SIGNOFF) sim $(DR21)/jeldix.toml cg --corner tt --at frf=6.0e9,7.0e9,8.5e9 --samples 0 -j 3 --out $(DR21)/fingers_cg
	$(SIGNOFF) sim $(DR21)/jeldix.toml sp --corner tt --samples 0 --out $(DR21)/fingers_sp
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=6.0e9,7.0e9,8.5e9 --samples 0 -j 3 --out $(DR21)/merged_cg
	$(SIGNOFF) sim signoff/jeldix.toml sp --corner tt --samples 0 --out $(DR21)/merged_sp
	$(PYTHON) py/dr21.py $(addsuffix /spec,$(addprefix $(DR21)/,fingers_cg fingers_sp merged_cg merged_sp)) > $(DR21)/dr21.md
	cat $(DR21)/dr21.md

# DR-19: the fill's effect at tt (outside CI): the rows' netlist (the filled core, make extracted)
# against the same extraction of the core unfilled (build/gds/unfilled/ from make layout; folded
# and merged the same way): cg at 6.0, 7.0 and 8.5 GHz and sp on each, their run times in the
# logs. The unfilled extraction passes through build/extracted/, so make extracted runs again
# at the end.
DR19 := build/dr19
dr19: $(STAMP) extracted
	rm -rf $(DR19) && mkdir -p $(DR19)
	sed -e 's#^layout = .*#layout = "$(GDS)/unfilled/jeldix_core.gds"#' -e '/^extracted = /d' \
	  -e '/^lef = /d' -e '/^density = /d' signoff/jeldix_core.toml > $(DR19)/jeldix_core.toml
	$(SIGNOFF) extract $(DR19)/jeldix_core.toml jeldix_core
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) py/foldfloat.py \
	  build/extracted/jeldix_core.spice $(DR19)/unfilled/folded.spice
	$(PYTHON) py/mergefingers.py $(DR19)/unfilled/folded.spice $(DR19)/unfilled/merged.spice
	sed 's#^extracted = .*#extracted = "$(DR19)/unfilled/merged.spice"#' signoff/jeldix.toml \
	  > $(DR19)/jeldix.toml
	$(MAKE) extracted
	for c in $(DR19)/jeldix.toml:unfilled signoff/jeldix.toml:filled; do cfg=$${c%%:*}; v=$${c##*:}; \
	  ( time $(SIGNOFF) sim $$cfg cg --corner tt --at frf=6.0e9,7.0e9,8.5e9 --samples 0 -j 2 \
	      --out $(DR19)/$$v/cg ) > $(DR19)/$$v.cg.log 2>&1 || exit 1; \
	  ( time $(SIGNOFF) sim $$cfg sp --corner tt --samples 0 --out $(DR19)/$$v/sp ) \
	    > $(DR19)/$$v.sp.log 2>&1 || exit 1; done
	grep -h 'row \|elapsed' $(DR19)/*.log

# Mismatch where matching matters, 8 fixed-seed samples at tt (outside CI): the cells' rest
# currents (the replica bias's spread), LO-to-RF isolation, and conversion gain at 7 GHz
mismatch: extracted
	$(SIGNOFF) sim signoff/jeldix.toml rest --corner tt --samples 8 -j 3 --out build/mismatch/rest
	$(SIGNOFF) sim signoff/jeldix.toml sp --corner tt --samples 8 -j 3 --out build/mismatch/sp
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 8 -j 3 --out build/mismatch/cg

# Noise figure at RF 7.0 GHz, tt: an estimate from .noise at frozen LO phases (outside CI, about
# 90 s): the power gains by which the 50 ohm RF source reaches ifout, from transients of the
# cg deck (the signal; the image sideband, LO above the RF; the direct path, RF at the IF frequency
# with the same LO), the frozen-phase output noise (benches/noise.sp), then py/noise.py writes
# build/noise/noise.txt: the estimate, its calibration against the RF source (the gap quoted as
# its uncertainty), what it leaves out, and the commands that made it
NZ := build/noise
NZ_CG    := $(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0 --out $(NZ)/cg
NZ_IMAGE := $(SIGNOFF) sim signoff/jeldix.toml noise_image --corner tt --at frf=5.7e9 --at fif=-6.5e8 --samples 0 --out $(NZ)/image
NZ_FT    := $(SIGNOFF) sim signoff/jeldix.toml feedthrough --corner tt --at frf=6.5e8 --at fif=-5.7e9 --samples 0 --out $(NZ)/feedthrough
NZ_NOISE := $(SIGNOFF) sim signoff/jeldix.toml noise --corner tt --samples 0 --out $(NZ)/noise
noise: $(STAMP) extracted
	rm -rf $(NZ) && mkdir -p $(NZ)
	$(NZ_CG)
	$(NZ_IMAGE)
	$(NZ_FT)
	$(NZ_NOISE)
	$(PYTHON) py/noise.py reduce $(NZ)/noise/spec/noise/tt $$(ls -d $(NZ)/cg/spec/cg/tt_frf_*) \
	  $$(ls -d $(NZ)/image/spec/noise_image/tt_*) $$(ls -d $(NZ)/feedthrough/spec/feedthrough/tt_*) \
	  --out $(NZ)/noise.txt --command "$(NZ_CG)" --command "$(NZ_IMAGE)" --command "$(NZ_FT)" \
	  --command "$(NZ_NOISE)" --command "python3 py/noise.py reduce ..."

# RF-to-IF feedthrough at the IF frequency, the five corners (outside CI, about 2 minutes): the cg
# deck with the RF at 650 MHz, -30 dBm, and the LO on at 6.35 GHz, 4 dBm; py/feedthrough.py reads
# the line at 650 MHz at ifout against the available RF power and writes the table
# build/feedthrough/feedthrough.md, copied to docs/feedthrough.md (generated; committed). Every
# run is recorded, failures too: its folder under build/feedthrough/ holds the command and its
# exit status. The target fails after writing the table if any run failed.
FT         := build/feedthrough
FT_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
feedthrough: $(STAMP) extracted
	rm -rf $(FT) && mkdir -p $(FT)
	@run() { d=$(FT)/$$1; shift; set -- "$$@" --out $$d; echo "== $$*"; mkdir -p $$d; \
	  "$$@"; rc=$$?; printf '%s\n' "$$*" > $$d/command; echo $$rc > $$d/status; }; \
	for c in $(FT_CORNERS); do \
	  run $$c $(SIGNOFF) sim signoff/jeldix.toml feedthrough --corner $$c --at frf=6.5e8 --at fif=-5.7e9 --samples 0; \
	done
	$(PYTHON) py/feedthrough.py table $(addprefix $(FT)/,$(FT_CORNERS)) --frf 6.5e8 --flo 6.35e9 \
	  --out $(FT)/feedthrough.md
	cp $(FT)/feedthrough.md docs/feedthrough.md
	@for c in $(FT_CORNERS); do test "$$(cat $(FT)/$$c/status)" = 0 || \
	  { echo "feedthrough: run $$c exited $$(cat $(FT)/$$c/status) ($(FT)/feedthrough.md)"; exit 1; }; done

clean:
	rm -rf build

# LO-to-RF isolation and RF return loss with the macro's vss behind ground leads, the five corners
# (outside CI, about 3 minutes): benches/ground.sp with one series L + R lead per vss pin of the
# drawn core (the count read from its GDS by py/gdspins.py), at each lead inductance below with
# 2 ohm, and benches/sp.sp on the ideal ground as the reference; py/ground.py writes the table
# build/ground/ground.md with the largest lead for which both rows hold at every corner. Every
# run is recorded, failures too: its folder under build/ground/ holds the command and its exit
# status. The target fails after writing the table if any run failed.
GR         := build/ground
GR_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
GR_LEADS   := 0 50 100 150 200 400 800 1600
GR_OHM     := 2
ground: $(STAMP) extracted
	rm -rf $(GR) && mkdir -p $(GR)
	$(PYTHON) py/gdspins.py build/gds/jeldix_core.gds --count vss > $(GR)/vss_pins
	@n=$$(cat $(GR)/vss_pins); \
	run() { d=$(GR)/$$1; shift; set -- "$$@" --out $$d; echo "== $$*"; mkdir -p $$d; \
	  "$$@"; rc=$$?; printf '%s\n' "$$*" > $$d/command; echo $$rc > $$d/status; }; \
	run ideal $(SIGNOFF) sim signoff/jeldix.toml sp --corner $(GR_CORNERS) --samples 0 -j $(JOBS); \
	for l in $(GR_LEADS); do \
	  run lead_$$l $(SIGNOFF) sim signoff/jeldix.toml ground --corner $(GR_CORNERS) \
	    --at lead_ph=$$l --at lead_ohm=$(GR_OHM) --at n_leads=$$n --samples 0 -j $(JOBS); \
	done
	$(PYTHON) py/ground.py $(GR)/ideal $(addprefix $(GR)/lead_,$(GR_LEADS)) --config signoff/jeldix.toml \
	  --pins $$(cat $(GR)/vss_pins) --out $(GR)/ground.md
	@for r in ideal $(addprefix lead_,$(GR_LEADS)); do test "$$(cat $(GR)/$$r/status)" = 0 || \
	  { echo "ground: run $$r exited $$(cat $(GR)/$$r/status) ($(GR)/ground.md)"; exit 1; }; done

# ---- Lp2 sweep ------------------------------------------------------------------------------
# Lp2 from 0.5 to 2 nH on the extracted core with the budgeted leads, at tt and ss_hot over the
# band (outside CI, about 45 minutes at the default JOBS = 2): benches/lp2.sp, cg's run with jeldix_lines' Lp2
# set. Every run is recorded, failures too: its folder under build/lp2/ holds the command and
# its exit status. py/lp2sweep.py writes build/lp2/lp2.md, the gain at each point, the band's
# weakest point and the Lp2 that lifts it most over both corners; the target fails after writing
# the table if any run failed or left a point without a figure.
LP2        := build/lp2
LP2_VALUES := 0.5e-9 0.75e-9 1.0e-9 1.25e-9 1.5e-9 1.75e-9 2.0e-9
lp2: $(STAMP) extracted
	rm -rf $(LP2) && mkdir -p $(LP2)
	@run() { d=$(LP2)/$$1; shift; set -- "$$@" --out $$d; echo "== $$*"; mkdir -p $$d; \
	  "$$@"; rc=$$?; printf '%s\n' "$$*" > $$d/command; echo $$rc > $$d/status; }; \
	for v in $(LP2_VALUES); do \
	  run lp2_$$v $(SIGNOFF) sim signoff/jeldix.toml lp2 --corner tt,ss_hot --at lp2_swept=$$v \
	    --at frf=$(BAND) --samples 0 -j $(JOBS); \
	done
	$(PYTHON) py/lp2sweep.py $(addprefix $(LP2)/lp2_,$(LP2_VALUES)) --out $(LP2)/lp2.md
