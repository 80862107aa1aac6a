VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/rovphase.toml
LAYOUT := build/layout/ring_core.gds

.PHONY: all netlists venv test lock tuning noise closure logic flow wake preset crossings signoff layout budget clean

all: netlists

# xschem keeps its state under HOME, which may be empty or read-only on a fresh machine
ifeq ($(shell [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo yes),)
export HOME := $(CURDIR)/build/home
endif

# the benches run python3 from PATH, so every target that runs Python puts the environment first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs that start together need the memory undo
build/spice/%.spice: cells/%.sch | build/spice
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/spice/$*.log)"; exit 1; }

build/spice:
	mkdir -p $@

test: netlists venv
	$(PYTHON) -m pytest -q tests

RUNS := build/signoff/rovphase.sim

# the closed loop at tt, and its plot
# the plot is made whether or not the rows are met, and the target then fails as the run did
lock: netlists venv $(LAYOUT)
	status=0; signoff sim $(CONFIG) lock --corner tt || status=$$?; \
	$(PYTHON) -m rovphase.plots lock $(RUNS).lock/spec/lock/tt/lock_phase_error.txt doc/plots/lock_tt.png && exit $$status

# the ring's tuning at tt, and its plot
tuning: netlists venv $(LAYOUT)
	status=0; signoff sim $(CONFIG) tuning --corner tt || status=$$?; \
	$(PYTHON) -m rovphase.plots tuning $(RUNS).tuning/spec/tuning/tt/tuning_table.txt doc/plots/tuning_tt.png && exit $$status

# the loop bench at tt, with the jitter estimate and its phase noise by source
noise: netlists venv $(LAYOUT)
	status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) -m rovphase.plots noise $(RUNS).loop/spec/loop/tt/phase_noise.txt doc/plots/phase_noise_tt.png && exit $$status

# behavioural blocks, the first closure of the loop
closure:
	@mkdir -p build/closure
	sed 's#\.\./#$(CURDIR)/#' benches/closure_behavioural.sp > build/closure/closure.sp
	cd build/closure && ngspice -b closure.sp > closure.log
	@grep -i 'error' build/closure/closure.log && exit 1 || true

# the control logic in Icarus around the behavioural loop, and its reset test
logic: venv
	signoff sim $(CONFIG) logic --out build/signoff/logic

# the control logic through the stock OpenROAD flow to the routed block, in build/flow
flow:
	python3 flow/run.py

# reset, bias wait, register writes and wake with the control logic in the loop, a long run outside sign-off
CORNER ?= tt
wake: netlists venv $(LAYOUT)
	signoff sim benches/wake.toml wake --corner $(CORNER) --out build/signoff/wake_$(CORNER)

# the whole preset bench over every tap (hold settling, injection, comparator), a long run outside sign-off
preset: netlists venv $(LAYOUT)
	signoff sim benches/crossings.toml preset --corner $(CORNER) --out build/signoff/preset_$(CORNER)

# the shortest bench of each block at the crossings of the ranges, outside sign-off, without mismatch samples
# each bench keeps its own folder and log, and the target fails when any of them did
CROSSING_BENCHES := divider tuning preset tspc_start powerup pump ring standby cml2cmos_off
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_transistors_fast_passives,fast_transistors_slow_passives
CROSSING_JOBS ?= 3
crossings: netlists venv $(LAYOUT)
	@mkdir -p build/signoff
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(CROSSING_JOBS) -I{} sh -c \
	  'signoff sim benches/crossings.toml {} --corner $(CROSSING_CORNERS) --samples 0 -j 1 \
	   --out build/signoff/crossings_{} > build/signoff/crossings_{}.log 2>&1 \
	   || { echo "crossings: {} failed or missed a row, see build/signoff/crossings_{}.log"; exit 1; }'

signoff: netlists venv $(LAYOUT)
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=$$?; \
	done; exit $$status

# the drawn ring core: kit PCells from KLayout, the block from Magic, and its picture
# a Tcl error ends Magic's script with a zero exit code, so the GDS is removed first and must exist at the end
define draw-layout
@mkdir -p build/layout
rm -f build/layout/pcells.gds $(LAYOUT)
KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/layout/pcells.gds -r layout/pcells.py
magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring_core.tcl < /dev/null > build/layout/magic.log 2>&1
@test -s $(LAYOUT) || { echo "Magic wrote no ring_core.gds (see build/layout/magic.log)"; exit 1; }
endef

layout: venv
	$(draw-layout)
	@mkdir -p doc/plots
	$(PYTHON) layout/plot.py $(LAYOUT) doc/plots/ring_core_layout.png

# every configuration that holds the drawn core simulates its extraction, so its targets build it first
$(LAYOUT): layout/ring_core.tcl layout/pcells.py
	$(draw-layout)

# linear mismatch budget of the phase spacing and duty at ss, from the ring bench without samples
# SAMPLES names the folder of a sample run at ss to compare with (its spec/ring folder)
# the budget perturbs one device at a time, so its ring run keeps every parallel instance
budget: netlists venv $(LAYOUT)
	ROVPHASE_KEEP_INSTANCES=1 signoff sim $(CONFIG) ring --corner ss --samples 0 -j 1 --out build/signoff/budget
	$(PYTHON) benches/mismatch_budget.py build/signoff/budget/spec/ring/ss -j 2 $(if $(SAMPLES),--samples $(SAMPLES))

clean:
	rm -rf build
