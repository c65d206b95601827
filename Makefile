# yelder-vga
#   make        set-up, the model compiled, and the whole VGA at the typical corner (results table)
#   make test   pytest on the measurement code, then `signoff run` on each configuration
#   make sizes  every device's W/L with its reason, from the gm/ID tables
#   make review the runs of the review table (doc/design_review.rst), typical corner
#   make nodesets  the benches' starting guesses (benches/nodeset*.inc), from the gain bench
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := gain bw noise power tran stab startup ctrl loops dcoc hpf dcstep gap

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

typical: deps layout build/model/vga.osdi
	@for b in $(BENCHES); do \
	  signoff sim signoff/vga.toml $$b --corner tt --samples 0 > build/typical_$$b.log 2>&1 & \
	done; wait
	$(PYTHON) tools/results.py build/typical_*.log

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

sizes: tables
	$(PYTHON) tools/size.py

review: tables
	$(PYTHON) tools/review.py

.PHONY: layout
layout: deps
	$(PYTHON) layout/core.py

# starting guesses of the benches' operating points (benches/nodeset*.inc), from one at ss_cold
.PHONY: nodesets
nodesets: deps layout
	signoff sim signoff/vga.toml gain --corner ss_cold --samples 0 -j 1 --out build/nodesets
	$(PYTHON) tools/nodesets.py build/nodesets

# the Verilog-A model (the model bench compiles its own copy in its run folder)
build/model/vga.osdi: model/vga.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build spec

# crossings of the specification's ranges, outside CI (doc/crossings.md)
CROSSINGS := x_ss_cold_hv x_ff_hot_lv x_passive_lo x_passive_hi
CROSSING_BENCHES := gain bw noise stab startup ctrl loops tran
crossings: deps layout
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do for c in $(CROSSINGS); do echo $$b $$c; done; done | \
	  xargs -P 2 -n 2 sh -c 'echo "== $$0 at $$1"; signoff sim benches/crossings.toml $$0 --corner $$1 \
	    --samples 0 -j 1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
	    tail -n 1 build/crossings/$$0_$$1.log'
	$(PYTHON) benches/table.py build/crossings/*.log
.PHONY: crossings

# one bench configuration at the four corners, two runs at a time: folder, benches, extra flags
SPEC_CORNERS := tt ss_cold ss_hot ff_hot
define corner_runs
	@mkdir -p build/$(1)
	@for c in $(SPEC_CORNERS); do echo $$c; done | \
	  xargs -P 2 -n 1 sh -c 'echo "== $(2) at $$0"; signoff sim benches/characterise.toml $(2) \
	    --corner $$0 $(3) --samples 0 -j 1 --out build/$(1)/$$0 > build/$(1)/$$0.log 2>&1; \
	    tail -n 1 build/$(1)/$$0.log'
	$(PYTHON) benches/table.py build/$(1)/*.log
endef

# output level at 1 % THD at three gains, four corners (doc/linearity.md)
linearity: deps layout
	$(call corner_runs,linearity,linearity)
.PHONY: linearity

# gain, bw and noise benches at IBIAS 8 to 12 uA, four corners (doc/ibias.md)
IBIAS_VALUES := 8u,9u,10u,11u,12u
ibias: deps layout
	$(call corner_runs,ibias,gain bw noise,--at ibias=$(IBIAS_VALUES))
.PHONY: ibias

# input capacitance per side at maximum gain, four corners (doc/characterisation.md)
cin: deps layout
	$(call corner_runs,cin,cin)
.PHONY: cin

# the generator's r under mismatch, 40 samples at both slow corners (design review R2)
mismatch: deps
	signoff sim benches/mismatch.toml ctrl --corner ss_cold,ss_hot --samples 40 -j 2 --out build/mismatch
.PHONY: mismatch

# whole-VGA bandwidth at ss_hot with the load junction that extraction misses (design review R15)
junction: deps layout
	signoff sim benches/junction.toml bw_junction --corner ss_hot --samples 0 --out build/junction
.PHONY: junction

# AGC steps at tt, transistors against the model (doc/agc.md), both runs at once
# The model run's own verdict does not stop the target: the compare script fails when its
# waveform is missing.
agc-check: deps layout
	@rm -rf build/agc && mkdir -p build/agc
	@echo "== agc_tran and model at tt"; \
	  signoff sim signoff/vga.toml model --corner tt --samples 0 -j 1 --out build/agc/model \
	    > build/agc/model.log 2>&1 & \
	  signoff sim benches/agc.toml agc_tran --corner tt --samples 0 -j 1 --out build/agc/tran \
	    > build/agc/tran.log 2>&1; status=$$?; wait; \
	  tail -n 2 build/agc/tran.log; tail -n 2 build/agc/model.log; exit $$status
	$(PYTHON) benches/agc_compare.py build/agc/tran/spec/agc_tran/tt build/agc/model/spec/model/tt
.PHONY: agc-check

# the canceller's records outside CI (doc/dcoc.md): recovery after a tone at the 1 % THD level
# and after an overload, and f_HP against VCTRL, at the four corners; then the gain step on
# all 40 mismatch samples at ss_cold, the open chain's offset on the mismatch samples at both
# slow corners, and the f_HP plot
dcoc-records: deps layout
	@mkdir -p build/dcoc/runs
	@for c in $(SPEC_CORNERS); do echo $$c; done | \
	  xargs -P 4 -n 1 sh -c 'echo "== recover fhp at $$0"; signoff sim benches/characterise.toml recover fhp \
	    --corner $$0 --samples 0 -j 1 --out build/dcoc/runs/$$0 > build/dcoc/runs/$$0.log 2>&1; \
	    tail -n 1 build/dcoc/runs/$$0.log'
	signoff sim benches/characterise.toml dcstep --corner ss_cold --samples 40 --out build/dcoc/dcstep_mc \
	  > build/dcoc/dcstep_mc.log 2>&1; tail -n 4 build/dcoc/dcstep_mc.log
	signoff sim benches/characterise.toml open_offset --corner ss_cold,ss_hot --samples 40 --out build/dcoc/open_mc \
	  > build/dcoc/open_mc.log 2>&1; tail -n 4 build/dcoc/open_mc.log
	$(PYTHON) benches/table.py build/dcoc/runs/*.log
	$(PYTHON) tools/plots.py --fhp build/dcoc/runs
.PHONY: dcoc-records

# datasheet figures and plots (doc/datasheet.md): each corner's benches in one run, two runs
# at a time, linearity at tt for its plot; then the derived figures and the plots
DATASHEET_BENCHES := gain response noise_spectrum settle power
datasheet: deps layout
	@mkdir -p build/work_datasheet/runs
	@printf '%s\n' "tt $(DATASHEET_BENCHES) linearity" "ss_cold $(DATASHEET_BENCHES)" \
	  "ss_hot $(DATASHEET_BENCHES)" "ff_hot $(DATASHEET_BENCHES)" | \
	  xargs -P 2 -L 1 sh -c 'echo "== $$* at $$0"; signoff sim benches/characterise.toml "$$@" \
	    --corner $$0 --samples 0 -j 1 --out build/work_datasheet/runs/$$0 > build/work_datasheet/runs/$$0.log 2>&1; \
	    tail -n 1 build/work_datasheet/runs/$$0.log'
	$(PYTHON) benches/table.py build/work_datasheet/runs/*.log
	$(PYTHON) tools/datasheet.py build/work_datasheet/runs
	$(PYTHON) tools/plots.py build/work_datasheet/runs $(if $(wildcard build/signoff/vga/spec/gain),--signoff build/signoff/vga)
.PHONY: datasheet

# the model's card at each corner from the model bench, for use outside the project
model: deps layout build/model/vga.osdi
	@for c in $(SPEC_CORNERS); do echo $$c; done | \
	  xargs -P 2 -n 1 sh -c 'echo "== model at $$0"; signoff sim signoff/vga.toml model --corner $$0 \
	    --samples 0 -j 1 --out build/model/$$0 > build/model/$$0.log 2>&1; tail -n 3 build/model/$$0.log; \
	    cp build/model/$$0/spec/model/$$0/model_card.spice build/model/vga_$$0.spice'
.PHONY: model
