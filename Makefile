# Chotune build, typical run and tests

CELLS := input_stage gate_switch tank_bank output_buffer bias band_decode
BENCHES := sp_2g4 sp_3g5 sp_5g2 sp_5g2_alt noise_2g4 noise_3g5 noise_5g2 power function
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim test crossings clean

all: netlists

netlists: $(NETLISTS)

# Several xschem runs starting together need the in-memory undo buffer.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; rm -f $@; exit 1; }

# every bench at the typical corner, then the results table
sim: netlists
	@for bench in $(BENCHES); do \
	    signoff sim signoff/chotune.toml $$bench --corner tt || exit 1; \
	done
	@cat build/signoff/chotune.sim.*/spec/table.md | awk 'NR == 1 || !/^\| Row|^\|---/' 

test: netlists
	tclsh tests/run.tcl
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/chotune.toml

# every bench at five crossed corners, outside CI
crossings: netlists
	signoff run benches/crossings.toml

clean:
	rm -rf build
