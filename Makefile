CONFIG := signoff/reckon_rail.toml
PYTHON ?= python3
# the layout needs the kit's PCells through the klayout module
PYTHON_EXE ?= python3
BENCHES := reg iq load_step line loop loop_cf psr startup pd gate_transfer refbuf bias_start sink window sink_loop
CORNERS := tt slow fast
STEP_RUNS := build/load_step_fine
LOAD_STEP_POST ?= benches/post/load_step.py

.PHONY: all build gmid netlists layout layout-png rules sim test signoff corners load-step-fine plots clean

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

# load_step at tt as in CI and with its time steps halved and reltol 1e-5; the two must agree within 5 mV
# signoff sim exits 1 while a row is missed, so its status is ignored and the post-processor judges the runs
load-step-fine:
	-signoff sim $(CONFIG) load_step --corner tt --at step_halved=0,1 -j 2 --out $(STEP_RUNS)
	@for halved in 0 1; do \
	  run=$$(ls -d $(STEP_RUNS)/spec/load_step/tt_step_halved_$$halved* 2>/dev/null | head -n 1); \
	  [ -n "$$run" ] || { echo "load_step: no run with step_halved=$$halved"; exit 1; }; \
	  SIGNOFF_DIR=$$run $(PYTHON) $(LOAD_STEP_POST) > $(STEP_RUNS)/figures_$$halved.txt || exit 1; done
	@awk -F ' = ' -v coarse=$(STEP_RUNS)/figures_0.txt -v fine=$(STEP_RUNS)/figures_1.txt \
	  '$$2 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/ { value[FILENAME, $$1] = $$2 } \
	  END { status = 0; \
	    for (i = 1; i <= 2; i++) { name = i == 1 ? "undershoot_mv" : "overshoot_mv"; \
	      if (!((coarse, name) in value) || !((fine, name) in value)) { print name ": missing or not a number"; status = 1; continue } \
	      difference = value[fine, name] - value[coarse, name]; \
	      agree = difference <= 5 && difference >= -5; \
	      printf "%s: %s as run, %s halved, %+.2f mV, %s\n", name, value[coarse, name], value[fine, name], difference, \
	        agree ? "agree within 5 mV" : "differ by more than 5 mV"; \
	      if (!agree) status = 1 } \
	    exit status }' \
	  $(STEP_RUNS)/figures_0.txt $(STEP_RUNS)/figures_1.txt > $(STEP_RUNS)/agreement.txt; \
	  status=$$?; cat $(STEP_RUNS)/agreement.txt; exit $$status

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
