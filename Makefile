# ---------------------------------------------------------------------------------------------
# Makefile: build, check and sign off Jeldix
# ---------------------------------------------------------------------------------------------

PYTHON     ?= python3
SIGNOFF    ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BAND       := 6.0e9,6.5e9,7.0e9,7.5e9,8.0e9,8.5e9
STAMP      := build/.deps
SHELL      := /bin/bash
JOBS       ?= 2

.PHONY: run check checks deps test layout extracted macro layout-png model biasmap feedback ifnode ifbuf signoff plots pending clean \
        crossings dr2 dr19 dr21 mismatch noise feedthrough ground datasheet lp2 xcg

$(STAMP):
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scipy matplotlib pytest pytest-xdist klayout
	mkdir -p build && touch $@

deps: $(STAMP)

run: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=$(BAND) --samples 0
	$(PYTHON) py/cgtable.py build/signoff/jeldix.sim.cg/spec

# ---- layout ---------------------------------------------------------------------------------
# one process, temporary folder and fill folder a block; logs printed when all have ended.
# The kit's PCell library writes and deletes one fixed file in the temporary folder on import,
# so two imports that share /tmp can fail.
GDS    := build/gds
BLOCKS := core bias ifbuf
layout:
	@mkdir -p build/log $(GDS)/drawn; rc=0; pids=; \
	for b in $(BLOCKS); do ( set -e; mkdir -p build/tmp/$$b; \
	  TMPDIR=$(CURDIR)/build/tmp/$$b PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache \
	    $(PYTHON_EXE) layout/$$b.py $(GDS)/drawn; \
	  $(PYTHON_EXE) layout/fill.py $(GDS)/drawn/jeldix_$$b.gds $(GDS)/jeldix_$$b.gds --work $(GDS)/fill/$$b \
	    --floating $(GDS)/floating/jeldix_$$b.gds --unfilled $(GDS)/unfilled/jeldix_$$b.gds; \
	  $(PYTHON_EXE) layout/lef.py $(GDS)/jeldix_$$b.gds build/lef/jeldix_$$b.lef --cell jeldix_$$b \
	  ) > build/log/layout_$$b.log 2>&1 & pids="$$pids $$!"; done; \
	for p in $$pids; do wait $$p || rc=1; done; cat $(patsubst %,build/log/layout_%.log,$(BLOCKS)); exit $$rc
	cp $(GDS)/drawn/jeldix_cell.gds $(GDS)/jeldix_cell.gds

# ---- extracted netlists ---------------------------------------------------------------------
# Fill folded into the nets' capacitances, then the fingers merged into the drawn devices
extracted: layout
	@mkdir -p build/extract build/log; rc=0; pids=; \
	for b in $(BLOCKS); do ( set -e; \
	  sed -e "s#^layout *= .*#layout = \"$(GDS)/floating/jeldix_$$b.gds\"#" -e '/^extracted *= /d' \
	    -e '/^lef *= /d' -e '/^density *= /d' signoff/jeldix_$$b.toml > build/extract/jeldix_$$b.toml; \
	  $(SIGNOFF) extract build/extract/jeldix_$$b.toml jeldix_$$b; \
	  OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) py/foldfloat.py \
	    build/extracted/jeldix_$$b.spice build/folded/jeldix_$$b.spice; \
	  $(PYTHON) py/mergefingers.py build/folded/jeldix_$$b.spice build/merged/jeldix_$$b.spice \
	  ) > build/log/extract_$$b.log 2>&1 & pids="$$pids $$!"; done; \
	for p in $$pids; do wait $$p || rc=1; done; cat $(patsubst %,build/log/extract_%.log,$(BLOCKS)); exit $$rc

# ---- model ----------------------------------------------------------------------------------
model: build/model/jeldix.osdi

build/model/jeldix.osdi: model/jeldix.va
	mkdir -p build/model
	openvaf model/jeldix.va -o $@

# picture of the core, without the fill, which would hide the floorplan
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(GDS)/unfilled/jeldix_core.gds doc/core.png
	@test -f $(GDS)/unfilled/jeldix_macro.gds || { echo "layout-png: no macro GDS (make macro)"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(GDS)/unfilled/jeldix_macro.gds doc/macro.png

# each test that runs a bench runs its own
TEST_RUN     = $(PYTHON) -m pytest -q -n 4 tests
BIASMAP_RUN  = $(PYTHON) py/biasmap.py --cell-ma 1.5 --out build/biasmap --png doc/biasmap.png
FEEDBACK_RUN = $(SIGNOFF) sim signoff/jeldix.toml feedback --corner tt --schematic && \
  $(PYTHON) py/plot_feedback.py build/signoff/jeldix.sim.feedback/spec/feedback/tt/feedback_ac.txt doc/feedback.png

test: $(STAMP) extracted
	$(TEST_RUN)

biasmap: $(STAMP)
	$(BIASMAP_RUN)

feedback: $(STAMP) extracted
	$(FEEDBACK_RUN)

ifnode: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml ifnode --corner tt

ifbuf: $(STAMP) extracted
	$(SIGNOFF) sim signoff/jeldix.toml ifbuf --corner tt

# ---- macro ----------------------------------------------------------------------------------
# the blocks' filled GDS placed and wired, then filled, abstracted and extracted as a block is
MACRO_RUN = set -e; mkdir -p build/extract build/tmp/macro; \
	TMPDIR=$(CURDIR)/build/tmp/macro PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/macro.py $(GDS) $(GDS)/drawn; \
	$(PYTHON_EXE) layout/fill.py $(GDS)/drawn/jeldix_macro.gds $(GDS)/jeldix_macro.gds --work $(GDS)/fill/macro \
	  --floating $(GDS)/floating/jeldix_macro.gds --unfilled $(GDS)/unfilled/jeldix_macro.gds; \
	$(PYTHON_EXE) layout/lef.py $(GDS)/jeldix_macro.gds build/lef/jeldix_macro.lef --cell jeldix_macro; \
	sed -e "s\#^layout *= .*\#layout = \"$(GDS)/floating/jeldix_macro.gds\"\#" -e '/^extracted *= /d' \
	  -e '/^lef *= /d' -e '/^density *= /d' signoff/jeldix_macro.toml > build/extract/jeldix_macro.toml; \
	$(SIGNOFF) extract build/extract/jeldix_macro.toml jeldix_macro; \
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) py/foldfloat.py \
	  build/extracted/jeldix_macro.spice build/folded/jeldix_macro.spice; \
	$(PYTHON) py/mergefingers.py build/folded/jeldix_macro.spice build/merged/jeldix_macro.spice

macro: extracted
	@$(MACRO_RUN)

# ---- sign-off -------------------------------------------------------------------------------
# configurations side by side, each log printed when all have ended; the models configuration,
# the longest, runs ahead of the others
MODELS_CFG := signoff/jeldix.toml
OTHER_CFGS := $(filter-out $(MODELS_CFG),$(CONFIGS))
SIGNOFF_RUN = for c in $(1); do n=$$(basename $$c .toml); rm -f build/signoff_$$n.rc build/signoff_$$n.log; \
	  nice=; [ $$n = jeldix ] || nice="nice -n 10"; \
	  ( $$nice $(SIGNOFF) run $$c > build/signoff_$$n.log 2>&1; echo $$? > build/signoff_$$n.rc ) & \
	done; wait; rc=0; for c in $(1); do n=$$(basename $$c .toml); \
	  echo "== $(SIGNOFF) run $$c"; cat build/signoff_$$n.log; \
	  test "$$(cat build/signoff_$$n.rc)" = 0 || rc=1; done; exit $$rc

signoff: $(STAMP) macro model
	@mkdir -p build; $(call SIGNOFF_RUN,$(CONFIGS))

# The models configuration starts as soon as the blocks are extracted; the macro, the other
# configurations, the tests, the bias map and the feedback bench run beside it at a lower priority.
checks: $(STAMP) extracted model
	@mkdir -p build/log; \
	( $(call SIGNOFF_RUN,$(MODELS_CFG)) ) > build/log/signoff_models.log 2>&1 & models=$$!; \
	( renice -n 10 -p $$BASHPID > /dev/null; ( $(MACRO_RUN) ) && ( $(call SIGNOFF_RUN,$(OTHER_CFGS)) ) ) \
	  > build/log/signoff_blocks.log 2>&1 & blocks=$$!; \
	( renice -n 10 -p $$BASHPID > /dev/null; set -e; $(TEST_RUN); $(BIASMAP_RUN); $(FEEDBACK_RUN) ) \
	  > build/log/checks.log 2>&1; rc=$$?; \
	wait $$blocks; brc=$$?; wait $$models; mrc=$$?; \
	cat build/log/checks.log build/log/signoff_blocks.log build/log/signoff_models.log; \
	[ $$rc = 0 ] || echo "checks: the tests, the bias map or the feedback bench failed (build/log/checks.log)"; \
	[ $$brc = 0 ] || echo "checks: the macro or a block's sign-off failed (build/log/signoff_blocks.log)"; \
	[ $$rc = 0 ] && [ $$brc = 0 ] && [ $$mrc = 0 ]

pending:
	@echo "== signoff/pending (rows, cells and faults not yet met or built)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: nothing is pending)"; fi

# ---- plots and datasheet --------------------------------------------------------------------
plots: layout-png datasheet

# redrawn from the sign-off run's folder, which this target does not make
DSRUN := build/signoff/jeldix
datasheet: $(STAMP)
	@test -d $(DSRUN)/spec || { echo "datasheet: no sign-off run in $(DSRUN) (run: signoff run signoff/jeldix.toml)"; exit 1; }
	$(PYTHON) py/plot_cg.py $(DSRUN)/spec doc/cg_band.png signoff/jeldix.toml
	$(PYTHON) py/plot_datasheet.py $(DSRUN) doc
	$(PYTHON) py/rowtable.py $(DSRUN)/spec signoff/jeldix.toml --into README.md doc/datasheet.md
	$(PYTHON) py/modeltable.py $(DSRUN)/spec signoff/jeldix.toml --into doc/datasheet.md
	$(PYTHON) py/pintable.py build/gds/jeldix_core.gds --into doc/datasheet.md
	$(PYTHON) py/pintable.py build/gds/jeldix_macro.gds --macro --into doc/datasheet.md

check: extracted model checks plots pending

# ---- outside CI -----------------------------------------------------------------------------
# range crossings: every run is recorded, failures too, and the table is written before failing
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
	cp build/crossings/crossings.md doc/crossings.md
	@for r in $(XRUNS); do test "$$(cat build/crossings/$$r/status)" = 0 || \
	  { echo "crossings: run $$r exited $$(cat build/crossings/$$r/status) (doc/crossings.md)"; exit 1; }; done

# XCG's gate capacitance at each MOS section, 27 C
XCG := build/xcg
xcg:
	rm -rf $(XCG) && mkdir -p $(XCG)
	cp $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(XCG)/
	for c in tt ss ff; do sed "s/mos_tt/mos_$$c/" benches/xcg.sp > $(XCG)/xcg_$$c.sp; \
	  ( cd $(XCG) && PDK=ihp-sg13g2 ngspice -b xcg_$$c.sp > xcg_$$c.log 2>&1 ) || exit 1; \
	  printf '%s ' $$c; grep '^xcg_pf = ' $(XCG)/xcg_$$c.log || { echo "xcg: no figure at $$c"; exit 1; }; done

# gate lines against lumped sections, on the schematic core, whose tap sizes the deck varies
dr2: extracted
	$(SIGNOFF) sim signoff/jeldix.toml dr2 --corner tt --schematic

# finger by finger against the merged fingers, on a copy without `extracted`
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

# the fill's effect. The unfilled extraction passes through build/extracted/, so make
# extracted runs again at the end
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

# mismatch, 8 fixed-seed samples at tt
mismatch: extracted
	$(SIGNOFF) sim signoff/jeldix.toml rest --corner tt --samples 8 -j 3 --out build/mismatch/rest
	$(SIGNOFF) sim signoff/jeldix.toml sp --corner tt --samples 8 -j 3 --out build/mismatch/sp
	$(SIGNOFF) sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 8 -j 3 --out build/mismatch/cg

# noise-figure estimate from .noise at frozen LO phases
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

# RF-to-IF feedthrough at the IF, five corners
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
	cp $(FT)/feedthrough.md doc/feedthrough.md
	@for c in $(FT_CORNERS); do test "$$(cat $(FT)/$$c/status)" = 0 || \
	  { echo "feedthrough: run $$c exited $$(cat $(FT)/$$c/status) ($(FT)/feedthrough.md)"; exit 1; }; done

clean:
	rm -rf build

# isolation and return loss with vss behind ground leads, five corners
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

# Lp2 sweep at tt and ss_hot, about 45 minutes at JOBS = 2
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
