# ninvref build and sign-off

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ninvref_core ninvref_mirror ninvref_amp ninvref_bias ninvref_startup ninvref_shift ninvref_mux2
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CORNER ?= tt
BENCHES_TT := trim tc line psrr loop startup bias_start idd stress

.PHONY: all netlists typical check signoff sim clean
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

typical: netlists
	@for b in $(BENCHES_TT); do signoff sim signoff/ninvref.toml $$b --corner $(CORNER) || exit 1; done

sim: netlists
	signoff sim signoff/ninvref.toml $(BENCH) --corner $(CORNER)

check: netlists
	python3 -m pytest -q tests
	signoff run signoff/ninvref.toml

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
