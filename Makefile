# numtune build and design targets

CELLS := lna_core lna_bias lna_capbank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists match plots test signoff check typical clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable $HOME/.xschem, which a bare CI home lacks
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' --log build/xschem/$*.log -o build/xschem $< > /dev/null
	@grep -qi "^\.subckt $* " $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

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
