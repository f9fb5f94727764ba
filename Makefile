# certa: the macro's build, demo, tests and benches (`make help` lists the targets).

PYTHON ?= python3
PYTHON_GDS ?= .venv/bin/python
PYTHON_EXE ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := readwrite pattern wakeup brownout energy retention supply

include mk/ctrl.mk

.PHONY: all help build tables benches gds layout-png demo test crossings flow plots plots-env slips clean
all: build

help:
	@echo "make            build everything from source (its Python environment .venv too)"
	@echo "make demo       the main job: the whole macro writes and reads its 16-word pattern at typical (about 35 CPU-minutes)"
	@echo "make test       CI's command: signoff run on every configuration in signoff/, then signoff/pending"
	@echo "make bench-NAME one bench at typical while working (CORNER=slow to change the corner)"
	@echo "make crossings  readwrite on the extracted array at two crossings of the ranges (doc/crossings.md)"
	@echo "make flow       the controller through the kit's stock OpenROAD flow and its slow and fast timing"
	@echo "make plots      the datasheet's plots (doc/datasheet_*.png) from their bench runs"
	@echo "make layout-png doc/certa_{array,rowdec,sa,wdrv}_layout.png from the drawn blocks"
	@echo "make slips      the controller slips (tests/slips/) against the logic bench and the reset test; not in CI"

build: tables spice/certa_array.sp benches ctrl gds

# The project's own Python environment: gdstk, pinned, from PyPI (the stamp names the version, so a change
# of version remakes it). `make` and `make test` make it when it is missing; python3 needs its venv module.
GDSTK_VERSION := 1.0.2
VENV := .venv/gdstk-$(GDSTK_VERSION).stamp
$(VENV):
	@echo "make: the project's Python environment .venv with gdstk $(GDSTK_VERSION) from PyPI"
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check "gdstk==$(GDSTK_VERSION)"
	touch $@

tables: scripts/tables/mos_gmid.csv
scripts/tables/mos_gmid.csv: scripts/mos_tables.py
	$(PYTHON) scripts/mos_tables.py --out scripts/tables

spice/certa_array.sp: scripts/gen_array.py spice/certa_bitcell.sp
	$(PYTHON) scripts/gen_array.py --bitcell spice/certa_bitcell.sp --out $@

# the drawn blocks (gdstk in the project's .venv; scripts/gds_shapes.py holds their shared layers and shapes);
# their plots, committed, need the klayout module of PYTHON_EXE
gds: build/gds/certa_array.gds build/gds/certa_sa.gds build/gds/certa_wdrv.gds build/gds/certa_rowdec.gds
build/gds/certa_array.gds: scripts/draw_array.py scripts/gds_shapes.py | $(VENV)
	$(PYTHON_GDS) scripts/draw_array.py --out $@
build/gds/certa_sa.gds: scripts/draw_sa.py scripts/gds_shapes.py | $(VENV)
	$(PYTHON_GDS) scripts/draw_sa.py --out $@
build/gds/certa_wdrv.gds: scripts/draw_wdrv.py scripts/gds_shapes.py | $(VENV)
	$(PYTHON_GDS) scripts/draw_wdrv.py --out $@
build/gds/certa_rowdec.gds: scripts/draw_rowdec.py scripts/gds_shapes.py | $(VENV)
	$(PYTHON_GDS) scripts/draw_rowdec.py --out $@

layout-png: doc/certa_array_layout.png doc/certa_sa_layout.png doc/certa_wdrv_layout.png doc/certa_rowdec_layout.png
doc/certa_%_layout.png: scripts/plot_layout.py build/gds/certa_%.gds
	@mkdir -p doc
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/certa_$*.gds $@

BLOCK_BENCHES := rsnm hsnm arrleak

benches: $(BENCHES:%=benches/%.sp) $(BLOCK_BENCHES:%=benches/%.sp)
$(BENCHES:%=benches/%.sp) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out benches $(BENCHES)
$(BLOCK_BENCHES:%=benches/%.sp) &: scripts/gen_block_benches.py
	$(PYTHON) scripts/gen_block_benches.py --out benches $(BLOCK_BENCHES)

demo: build
	$(PYTHON) scripts/demo.py --out build/demo

test: build
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending (open items) ----"; cat signoff/pending; exit $$status

# Crossings of the specification's ranges that the five corners leave out: slow process at the highest
# supply (1.32 V, 0 C) and fast process at the lowest (0.9 V, 70 C). Each prints its rows' figures;
# the results, failures too, are recorded in doc/crossings.md.
crossings: build
	signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32 --out build/crossings/ss_1v32_0c
	signoff sim signoff/certa.toml readwrite --corner fast --at vdd=0.9 --out build/crossings/ff_0v9_70c

# certa_ctrl through ORFS (flow/config.mk, flow/constraint.sdc), then flow/sta.tcl at slow and fast; prints the
# bench's figures (drc_violations, slack_slow_ns, slack_fast_ns) and writes the routed block's CDL (mk/ctrl.mk)
flow:
	flow/run.sh

# The datasheet's plots (doc/datasheet.md), outside CI: each a bench run into build/plots/NAME (its decks
# write their waveforms there with wrdata), then scripts/plot_datasheet.py. matplotlib comes, pinned, from
# PyPI into the project's .venv (the one the build makes for gdstk). Each step runs at most two simulations at
# once (the slow runs on the extracted array take about 8 CPU-minutes each): run it without -j.
MATPLOTLIB_VERSION := 3.11.2
PLOT_RUNS := build/plots/access.done build/plots/rsnm.done build/plots/retention.done
PLOT_DEPS := $(wildcard spice/*.sp) signoff/certa.toml build/gds/certa_array.gds

plots-env: | $(VENV)
	@.venv/bin/python -c "import matplotlib, sys; sys.exit(matplotlib.__version__ != '$(MATPLOTLIB_VERSION)')" 2>/dev/null || \
	  .venv/bin/pip install --quiet --disable-pip-version-check "matplotlib==$(MATPLOTLIB_VERSION)"

$(PLOT_RUNS): | build
plots: plots-env $(PLOT_RUNS)
	.venv/bin/python scripts/plot_datasheet.py --runs build/plots --out doc

# a read and the wake-up at slow on the extracted array, two runs at once
build/plots/access.done: $(PLOT_DEPS) benches/readwrite.sp benches/wakeup.sp
	@mkdir -p $(@D); rm -f $@
	signoff sim signoff/certa.toml readwrite --corner slow --out build/plots/readwrite_slow & p1=$$!; \
	signoff sim signoff/certa.toml wakeup --corner slow --out build/plots/wakeup_slow & p2=$$!; \
	wait $$p1; s1=$$?; wait $$p2; s2=$$?; [ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]
	touch $@

# the read butterfly at fast, 0.9 V: the nominal cell, and 50 mismatch samples (the row's seeds)
build/plots/rsnm.done: $(PLOT_DEPS) benches/rsnm.sp
	@mkdir -p $(@D); rm -f $@
	signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 0 --out build/plots/rsnm_fast_nominal
	signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 50 -j 2 --out build/plots/rsnm_fast_50
	touch $@

# retention current from 0 to 70 C at typical and fast, one run at a time at each corner (-j 1: a sweep
# otherwise takes every core), two at once.
# At fast from 50 C up the figure is over the 50 nA of the retention_current row, which the limits set at
# typical, 27 C (the stretch row holds fast at 250 nA), so `signoff sim` exits 1 there whether or not a
# simulation failed; the plot script refuses a run with a missing figure or an ngspice error line.
TEMPS := 0,10,20,30,40,50,60,70
build/plots/retention.done: $(PLOT_DEPS) benches/retention.sp
	@mkdir -p $(@D); rm -f $@
	signoff sim signoff/certa.toml retention --corner typical --at temp=$(TEMPS) -j 1 --out build/plots/retention_typical & p1=$$!; \
	signoff sim signoff/certa.toml retention --corner fast --at temp=$(TEMPS) -j 1 --out build/plots/retention_fast & p2=$$!; \
	wait $$p1; s1=$$?; wait $$p2; [ $$s1 -eq 0 ]
	touch $@

# The controller slips of design review D5 (tests/slips/*.patch, deliberate test bugs on rtl/certa_ctrl.sv):
# each is applied to a fresh scratch copy under build/slips/, where the logic bench and the reset test run
# (benches/logic.sh, Icarus, a second or so each); one line a slip, caught (by which check) or missed, and a
# total. It is not part of `make test` and gates nothing: a missed slip stays listed with its reason.
slips:
	sh tests/slips/run.sh

bench-%: build
	signoff sim signoff/certa.toml $* --corner $(CORNER)

clean:
	rm -rf build
