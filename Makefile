# numtune build and design targets

CELLS := lna_core lna_bias lna_capbank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
MACRO_GDS := build/layout/numtune_macro.gds
MACRO_LEF := build/layout/numtune_macro.lef
# A drawn cell has its own sign-off configuration
DRAWN := $(patsubst signoff/%.toml,%,$(filter $(CELLS:%=signoff/%.toml),$(wildcard signoff/*.toml)))
EXTRACTED := $(DRAWN:%=build/extracted/%.spice) build/extracted/numtune_macro.spice
PYTHON ?= python3

.PHONY: all netlists layout extracted match plots records test signoff check typical crossings clean

all: netlists layout

netlists: $(NETLISTS)

# xschem needs a writable $HOME/.xschem, which a bare CI home lacks
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' --log build/xschem/$*.log -o build/xschem $< > /dev/null
	@grep -qi "^\.subckt $* " $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# Each script draws its cell with the kit's device generators and writes build/layout/CELL.gds
layout: $(LAYOUTS) $(MACRO_LEF)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# The macro's script places the leaf cells from their GDS and writes its LEF beside its own
$(MACRO_GDS): $(LAYOUTS)

$(MACRO_LEF): $(MACRO_GDS)
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/numtune_macro.log)"; exit 1; }

# Extracted netlists of the drawn cells, for make match and the plots
extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/extracted/numtune_macro.spice: $(MACRO_GDS) spice/numtune_macro.spice spice/numtune_blocks.spice \
  signoff/numtune_macro.toml $(NETLISTS)
	signoff extract signoff/numtune_macro.toml numtune_macro

match: netlists extracted
	$(PYTHON) -m numtune.match

# The PNG files in doc/, committed with these generators. The layout pictures need the klayout
# module, which $PYTHON_EXE has.
plots: netlists extracted layout
	$(PYTHON) -m numtune.plots
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" -m numtune.layout_plots

# doc/model_records.md, committed with this generator: the model over code, supply and temperature
records: netlists extracted
	$(PYTHON) -m numtune.records

test: netlists
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ except the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The small configurations run beside the whole amplifier's, whose simulations keep every core
# busy but leave its single-threaded checks room; each one's output is printed when it ends.
WHOLE := signoff/numtune.toml

signoff: netlists layout
	@mkdir -p build/signoff; status=0; jobs=""; \
	for config in $(filter-out $(WHOLE),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff/$$name.out 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	signoff run $(WHOLE) || status=1; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; cat build/signoff/$${job#*:}.out; \
	done; \
	exit $$status

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The whole amplifier at the typical corner, on the schematic
typical: netlists
	signoff sim signoff/numtune.toml func --corner tt
	signoff sim signoff/numtune.toml captrim --corner tt
	signoff sim signoff/numtune.toml trimmed --corner tt --samples 0

# Crossings of the ranges, once, outside CI; doc/crossings.md is written from build/crossings.log
CROSSING_CASES := \
  "--corner ff_cold --at temp=125 --at vdd=1.62" \
  "--corner ss_rclow_cold" "--corner ss_rclow_hot" "--corner ff_rchigh_cold" "--corner ff_rchigh_hot"
LEAD_CASES := "--at lvss_nh=0.2" "--at lvss_nh=0.4"
LOCK_CORNERS := tt ss_hot ff_cold ss_cold

crossings: netlists layout
	@rm -f build/crossings.log
	@for case in $(CROSSING_CASES); do \
	  for bench in func trimmed captrim powerup core_op bias_op capbank_ac; do \
	    echo "signoff sim benches/crossings.toml $$bench $$case --samples 0" | tee -a build/crossings.log; \
	    signoff sim benches/crossings.toml $$bench $$case --samples 0 2>&1 | tee -a build/crossings.log; \
	  done; \
	  echo "signoff sim benches/crossings.toml headroom $$case --schematic" | tee -a build/crossings.log; \
	  signoff sim benches/crossings.toml headroom $$case --schematic 2>&1 | tee -a build/crossings.log; \
	done
	@for corner in $(LOCK_CORNERS); do for lead in $(LEAD_CASES); do for bench in func trimmed; do \
	  echo "signoff sim benches/crossings.toml $$bench --corner $$corner $$lead --samples 0" | tee -a build/crossings.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner $$lead --samples 0 2>&1 | tee -a build/crossings.log; \
	done; done; done

clean:
	rm -rf build
