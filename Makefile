CONFIG := signoff/reckon_rail.toml
PYTHON ?= python3
# the layout needs the kit's PCells through the klayout module
PYTHON_EXE ?= python3
BENCHES := reg iq load_step line loop loop_cf psr startup pd gate_transfer refbuf bias_start sink window sink_loop ratings vin_ramp line_step
CORNERS := tt slow fast
STEP_RUNS := build/load_step_fine
LOAD_STEP_POST ?= benches/post/load_step.py

.PHONY: all build gmid netlists layout layout-png rules sim test signoff corners crossings load-step-fine plots clean

all: build test

build: gmid netlists layout

gmid:
	$(PYTHON) char/gmid.py --out build/gmid

netlists:
	$(PYTHON) cells/gen_divider.py

layout:
	$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check "gdstk>=1.0"
	$(PYTHON_EXE) layout/ldo_core.py

layout-png: layout
	$(PYTHON) layout/plot.py

rules:
	$(PYTHON_EXE) layout/rules.py build/layout/ldo_core.gds ldo_core

sim:
	signoff sim $(CONFIG) reg --corner tt
	signoff sim $(CONFIG) load_step --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

corners:
	@for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# each block's shortest bench at the crossing corners, three runs at a time; a missed row does not stop
# the sweep, and every result goes into doc/crossings.rst
CROSS_BENCHES := bias_start refbuf loop deriv_amp window sink sink_loop reg
CROSS_CORNERS := slow_cold fast_hot_low slow_passives_bcs fast_passives_wcs
CROSS_RUNS := build/crossings

crossings:
	rm -rf $(CROSS_RUNS) && mkdir -p $(CROSS_RUNS)
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 3 -n 2 sh -c 'signoff sim sweeps/crossings.toml $$0 --corner $$1 --out $(CROSS_RUNS)/$$0_$$1 \
	    > $(CROSS_RUNS)/$$0_$$1.log 2>&1; true'
	$(PYTHON) sweeps/crossings_table.py $(CROSS_RUNS) --benches "$(CROSS_BENCHES)" --corners "$(CROSS_CORNERS)" \
	  --run "commit $$(git describe --always --dirty), $$(date -u +'%Y-%m-%d %H:%M UTC')" > doc/crossings.rst

# load_step at tt as in CI and with its time steps halved and reltol 1e-5; the two must agree within 5 mV
# signoff sim exits 1 while a row is missed, so its status is ignored and the post-processor judges the runs
load-step-fine:
	-signoff sim $(CONFIG) load_step --corner tt --at step_halved=0,1 -j 2 --out $(STEP_RUNS)
	@for halved in 0 1; do \
	  run=$$(ls -d $(STEP_RUNS)/spec/load_step/tt_step_halved_$$halved* 2>/dev/null | head -n 1); \
	  [ -n "$$run" ] || { echo "load_step: no run with step_halved=$$halved"; exit 1; }; \
	  SIGNOFF_DIR=$$run $(PYTHON) $(LOAD_STEP_POST) > $(STEP_RUNS)/figures_$$halved.txt || exit 1; done
	@$(PYTHON) benches/post/step_agreement.py $(STEP_RUNS)/figures_0.txt $(STEP_RUNS)/figures_1.txt > $(STEP_RUNS)/agreement.txt; \
	  status=$$?; cat $(STEP_RUNS)/agreement.txt; exit $$status

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
