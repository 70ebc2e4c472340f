# ninvref build and sign-off

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ninvref_core ninvref_mirror ninvref_amp ninvref_bias ninvref_startup ninvref_mux2
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CORNER ?= tt
BENCHES_TT := trim trim_meter tc line psrr loop startup bias_start idd stress brownout
# every configuration in signoff/; the limits file is included by one of them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists typical check signoff sim startup-case clean
.PRECIOUS: cells/%.sym

all: typical

netlists: $(NETLISTS)

# symbols are generated from the schematic's pins
cells/%.sym: cells/%.sch tools/make_symbol.py
	python3 tools/make_symbol.py $< > $@

# xschem needs a writable HOME/.xschem and memory undo when several run at once
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< > build/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlists/$*.log; rm -f $@; exit 1; }
	@! grep -n -E '\bnet[0-9]+\b' $@ || { echo "$@: a device pin has no label"; rm -f $@; exit 1; }

typical: netlists layout
	@for b in $(BENCHES_TT); do signoff sim signoff/ninvref.toml $$b --corner $(CORNER) || exit 1; done

sim: netlists layout
	signoff sim signoff/ninvref.toml $(BENCH) --corner $(CORNER)

# The configurations run side by side, so the core's short one shares the cores
# with the long one; each log ends with its configuration's time.
check: netlists layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory check-rules
	$(MAKE) --no-print-directory startup-case
	@mkdir -p build/check; failed=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/check/$$name.log 2>&1; status=$$?; \
	    echo "$$config: $$(( $$(date +%s) - start )) s, exit status $$status" >> build/check/$$name.log; exit $$status ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	for config in $(CONFIGS); do tail -n 2 build/check/$$(basename $$config .toml).log; done; \
	exit $$failed

# The start-up sample that once stopped with 'timestep too small' in Q3 when
# shifter 0 flipped (slow, 3.6 V, 1 ms ramp, seed 3). Every sample must solve.
startup-case: netlists layout
	@mkdir -p build
	signoff sim signoff/ninvref.toml startup --corner slow --at vdd=3.6 --at tramp=1m --samples 8 --seed 3 \
	  --out build/signoff/startup_case > build/startup_case.log 2>&1; status=$$?; cat build/startup_case.log; \
	  if [ $$status -ne 0 ] || grep -q -E 'failed|no value|not measured|missed' build/startup_case.log; then \
	    echo "startup-case: a sample did not solve or missed a row"; exit 1; fi

clean:
	rm -rf build

# drawn core; magic runs in build/layout so that nothing of it lands elsewhere
.PHONY: layout
layout: build/layout/ninvref_core.gds

build/layout/ninvref_core.gds: layout/ninvref_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath $<) < /dev/null > ninvref_core.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS"; tail -20 $(@D)/ninvref_core.log; exit 1; }

# committed picture of the drawn core; PYTHON_EXE is a Python with the klayout module
.PHONY: layout-png
layout-png: build/layout/ninvref_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/ninvref_core_layout.png

# layout rules we measure ourselves (LU.b and wide-line spacing)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: check-rules
check-rules: build/layout/ninvref_core.gds
	$(PYTHON_EXE) tools/check_rules.py build/layout/ninvref_core.gds ninvref_core

# crossings of the specification's ranges, run by hand and never in CI
CROSSING_CORNERS := ss_cold_3v6,ff_hot_2v3,ss_bcs_cold_2v3,ss_bcs_cold_3v6,ss_bcs_hot_2v3,ss_bcs_hot_3v6,ff_wcs_cold_2v3,ff_wcs_cold_3v6,ff_wcs_hot_2v3,ff_wcs_hot_3v6,ss_hot_2v3,ff_cold_2v3,sf_27c_2v3,fs_27c_2v3

# its table is left in build/crossings/spec, and doc/crossings.rst records it
.PHONY: crossings
crossings: netlists layout
	signoff sim crossings/ninvref_crossings.toml loop psrr line tc startup bias_start brownout \
	  --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings -j 5

# 100 mismatch samples of trim and tc, run by hand and never in CI
.PHONY: mismatch100
mismatch100: netlists layout
	signoff sim signoff/ninvref.toml trim tc --samples 100 --seed 4242 --out build/mismatch100 -j 4

# the datasheet's curves from a whole signoff run's records; needs matplotlib
SPEC ?= build/signoff/ninvref/spec
RUN ?= signoff run signoff/ninvref.toml
.PHONY: plots
plots:
	python3 tools/datasheet_plots.py $(SPEC) doc/plots "$(RUN)"

# trim register: its netlist on the kit's cells for benches/trimreg_power.sp, and the
# stock OpenROAD flow into build/flow (the flow bench runs its own copy)
BENCHES_TT += logic flow trimreg_power

netlists: build/netlists/ninvref_trimreg.spice

build/netlists/ninvref_trimreg.spice: rtl/ninvref_trimreg.sv tools/synth_trimreg.py
	@mkdir -p $(@D)
	python3 tools/synth_trimreg.py spice $@

.PHONY: flow
flow:
	flow/run.sh build/flow
	python3 flow/read_reports.py build/flow

# The model's committed parameter file, from the model bench at tt. The bench's own
# row on the committed file fails while the file is stale, so its exit status is
# left aside here and the copy fails only when the bench wrote no file.
MODEL_FIT := model/ninvref_model_fit.svh
.PHONY: model-params
model-params: netlists layout
	rm -rf build/model_params
	-signoff sim signoff/ninvref.toml model --corner tt --out build/model_params
	cp build/model_params/spec/model/tt/generated/ninvref_model_fit.svh $(MODEL_FIT)

# the model over every code, temperature and supply at tt, slow and fast, with the
# parameters that the model bench fits at each corner in the same run; run by hand,
# never in CI, and recorded in doc/sweeps.rst. The rows on the committed (tt) file
# miss at slow and fast, so the exit status of the model bench is left aside, and
# sweeps.py fails when a corner's records are missing.
.PHONY: sweeps
sweeps: netlists layout
	rm -rf build/sweeps
	-signoff sim signoff/ninvref.toml model --corner tt,slow,fast --samples 0 --out build/sweeps/signoff -j 2
	python3 benches/model/sweeps.py build/sweeps/signoff build/sweeps tt slow fast

# The core extracted with wire and via resistance: the metal along R3, R2base
# and the steps (tools/core_rc.py), then the tc bench at tt on that netlist
# (about 15 minutes). Run by hand, never in CI; sign-off stays capacitance only.
.PHONY: core-rc
core-rc: netlists layout
	@mkdir -p build/core_rc
	sed 's/^\[spice\]/[[cell]]\nname = "ninvref_core"\nparasitics = "rc"\n\n[spice]/' signoff/ninvref_core.toml > build/core_rc/ninvref_core.toml
	sed '/^layout = "build\/layout\/ninvref_core.gds"/a parasitics = "rc"' signoff/ninvref.toml > build/core_rc/ninvref.toml
	@grep -q '^parasitics = "rc"' build/core_rc/ninvref_core.toml && grep -q '^parasitics = "rc"' build/core_rc/ninvref.toml \
	  || { echo "core-rc: no rc setting in the copied configurations"; exit 1; }
	signoff extract build/core_rc/ninvref_core.toml
	cp build/extracted/ninvref_core.spice build/core_rc/ninvref_core.spice
	signoff extract signoff/ninvref_core.toml
	python3 tools/core_rc.py build/core_rc/ninvref_core.spice; status=$$?; \
	  signoff sim build/core_rc/ninvref.toml tc --corner tt --samples 0 -j 1 --out build/core_rc/tc || status=1; exit $$status

# Block benches (benches/blocks/) at tt, slow and fast, run by hand and never in CI.
# Each bench prints its figures, and stops with a message when a code misses its tap, a
# step does not settle, a shifter does not flip or the bias does not restart. trim_flip
# also runs at its worst point, slow at VDD = 3.6 V.
BLOCKS_OUT := build/blocks
.PHONY: blocks
blocks: netlists
	@failed=0; \
	signoff sim benches/blocks/bias.toml bias_alone bias_ramp --corner tt,slow,fast --at tramp=10u,1m \
	  --out $(BLOCKS_OUT)/bias -j 2 || failed=1; \
	signoff sim benches/blocks/bias.toml bias_brownout --corner tt,slow,fast --out $(BLOCKS_OUT)/brownout -j 2 || failed=1; \
	signoff sim benches/blocks/core.toml core_loop core_tc core_psrr --corner tt,slow,fast --out $(BLOCKS_OUT)/core -j 2 || failed=1; \
	signoff sim benches/blocks/trim.toml trim_codes trim_settle trim_novddd trim_leak trim_flip --corner tt,slow,fast \
	  --out $(BLOCKS_OUT)/trim -j 2 || failed=1; \
	signoff sim benches/blocks/trim.toml trim_flip --corner slow --at vdd=3.6 --out $(BLOCKS_OUT)/trim_flip_worst || failed=1; \
	exit $$failed
