# yelder-vga
#   make        set-up, gm/ID tables, and the whole VGA at the typical corner (results table)
#   make test   pytest on the measurement code, then `signoff run` on each configuration
#   make sizes  every device's W/L with its reason, from the gm/ID tables
#   make review the runs of the review table (doc/review.md), typical corner
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := gain bw noise power tran stab startup ctrl

.PHONY: all deps tables typical test pytest signoff sizes review clean

all: typical

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

tables: deps build/gmid/nfet_01v8_tt_27.npz
build/gmid/nfet_01v8_tt_27.npz: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner tt --temp 27

typical: deps
	@for b in $(BENCHES); do \
	  signoff sim signoff/vga.toml $$b --corner tt --samples 0 > build/typical_$$b.log 2>&1 & \
	done; wait
	$(PYTHON) tools/results.py build/typical_*.log

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sizes: tables
	$(PYTHON) tools/size.py

review: tables
	$(PYTHON) tools/review.py

.PHONY: layout
layout: deps
	$(PYTHON) layout/core.py

clean:
	rm -rf build spec
