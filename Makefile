PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/rovphase.toml

.PHONY: all netlists test lock closure signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs that start together need the memory undo
build/spice/%.spice: cells/%.sch | build/spice
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/spice/$*.log)"; exit 1; }

build/spice:
	mkdir -p $@

test: netlists
	$(PYTHON) -m pytest -q tests

lock: netlists
	signoff sim $(CONFIG) lock --corner tt

# behavioural blocks, the first closure of the loop
closure:
	@mkdir -p build/closure
	sed 's#\.\./#$(CURDIR)/#' benches/closure_behavioural.sp > build/closure/closure.sp
	cd build/closure && ngspice -b closure.sp > closure.log
	@grep -i 'error' build/closure/closure.log && exit 1 || true

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
