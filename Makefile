CONFIG := signoff/reckon_rail.toml
PYTHON ?= python3
BENCHES := reg iq load_step line loop loop_cf psr startup pd gate_transfer refbuf bias_start sink window
CORNERS := tt slow fast

.PHONY: all build gmid netlists sim test signoff corners plots clean

all: build test

build: gmid netlists

gmid:
	$(PYTHON) char/gmid.py --out build/gmid

netlists:
	$(PYTHON) cells/gen_divider.py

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

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
