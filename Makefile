# numtune build and design targets

CELLS := lna_core lna_bias lna_capbank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
PYTHON ?= python3

.PHONY: all netlists layout match plots test signoff check typical clean

all: netlists layout

netlists: $(NETLISTS)

# xschem needs a writable $HOME/.xschem, which a bare CI home lacks
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' --log build/xschem/$*.log -o build/xschem $< > /dev/null
	@grep -qi "^\.subckt $* " $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# Each script draws its cell with the kit's device generators and writes build/layout/CELL.gds
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

match: netlists
	$(PYTHON) -m numtune.match

# doc/s_parameters.png, committed with this generator
plots: netlists
	$(PYTHON) -m numtune.plots

test: netlists
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ except the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The whole amplifier at the typical corner, on the schematic
typical: netlists
	signoff sim signoff/numtune.toml func --corner tt
	signoff sim signoff/numtune.toml captrim --corner tt
	signoff sim signoff/numtune.toml trimmed --corner tt --samples 0

clean:
	rm -rf build
