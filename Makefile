# certa: build, the main job, the tests, and one bench at a time.
#   make            build everything from source (tables, generated array and benches, controller)
#   make demo       the main job: the whole macro writes and reads its 16-word pattern at typical
#   make test       CI's command: signoff run on every configuration in signoff/, then signoff/pending
#   make bench-NAME one bench at typical while working (CORNER=slow to change the corner)
#   make crossings  readwrite on the extracted array at two crossings of the ranges (outside CI; doc/crossings.md)
#   make flow       the controller through the kit's stock OpenROAD flow and its slow and fast timing (build/flow;
#                   in CI, signoff's bench "flow" runs the same flow/run.sh)

PYTHON ?= python3
PYTHON_GDS ?= .venv/bin/python
PYTHON_EXE ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := readwrite pattern wakeup brownout energy retention

include mk/ctrl.mk

.PHONY: all build tables benches gds layout-png demo test crossings flow clean
all: build
build: tables spice/certa_array.sp benches ctrl gds

tables: scripts/tables/mos_gmid.csv
scripts/tables/mos_gmid.csv: scripts/mos_tables.py
	$(PYTHON) scripts/mos_tables.py --out scripts/tables

spice/certa_array.sp: scripts/gen_array.py spice/certa_bitcell.sp
	$(PYTHON) scripts/gen_array.py --bitcell spice/certa_bitcell.sp --out $@

# the drawn array (gdstk in the project's .venv); its plot, committed, needs the klayout module of PYTHON_EXE
gds: build/gds/certa_array.gds
build/gds/certa_array.gds: scripts/draw_array.py
	$(PYTHON_GDS) scripts/draw_array.py --out $@

layout-png: doc/certa_array_layout.png
doc/certa_array_layout.png: scripts/plot_layout.py build/gds/certa_array.gds
	@mkdir -p doc
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/certa_array.gds $@

BLOCK_BENCHES := rsnm hsnm arrleak

benches: $(BENCHES:%=benches/%.sp) $(BLOCK_BENCHES:%=benches/%.sp)
$(BENCHES:%=benches/%.sp) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out benches $(BENCHES)
$(BLOCK_BENCHES:%=benches/%.sp) &: scripts/gen_block_benches.py
	$(PYTHON) scripts/gen_block_benches.py --out benches $(BLOCK_BENCHES)

demo: build
	signoff sim signoff/certa.toml pattern --corner typical
	@echo "---- words read back (decimal), and the wrong bits ----"
	@grep -E '^(read[0-9]+_a[0-9]+|errors) ' build/signoff/certa.sim.pattern/spec/pattern/typical/run.log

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
# bench's figures (drc_violations, slack_slow_ns, slack_fast_ns)
flow:
	flow/run.sh

bench-%: build
	signoff sim signoff/certa.toml $* --corner $(CORNER)

clean:
	rm -rf build
