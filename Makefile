# tutqo: build, main job and tests

export TMPDIR := /tmp
CONFIG := signoff/tutqo.toml
BENCH ?= wake
CORNER ?= typical
JOBS ?= 8
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
FLOW_HOME ?= /opt/orfs/flow

.PHONY: all seq flow model layout layout-plot wake sim test signoff results plot datasheet tuning-curves lock-sweep crossings modes clean

all: seq model layout

seq: build/tutqo_seq.spice

build/tutqo_seq.spice: rtl/tutqo_seq.sv syn/tutqo_seq.tcl syn/sg13g2_cells.v
	mkdir -p build
	yosys -q -c syn/tutqo_seq.tcl

# the sequencer through the kit's OpenROAD flow at the slow and fast corners;
# the routed GDS and netlist land in build/flow/results/ihp-sg13g2/tutqo_seq/base
flow:
	env -u SIGNOFF_DIR PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) tclsh flow/tutqo_seq.tcl

# verilog-a model for ngspice
model: build/model/tutqo.osdi

build/model/tutqo.osdi: model/tutqo.va
	mkdir -p build/model
	openvaf model/tutqo.va -o $@

# drawn core: the two-emitter npn13G2 from the kit's KLayout PCell, the rest in Magic
layout: build/gds/tutqo_core.gds build/layout/tutqo_core.spice

build/layout/npn13G2_nx2.gds: layout/npn13g2.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd out=$@ -r layout/npn13g2.py
	test -s $@

build/gds/tutqo_core.gds: layout/tutqo_core.tcl build/layout/npn13G2_nx2.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tutqo_core.tcl </dev/null
	test -s $@

# extracted core with each varactor's fingers merged into one device, for
# every simulation of the drawn core
build/layout/tutqo_core.spice: build/gds/tutqo_core.gds layout/merge_fingers.tcl
	signoff extract -D merged= signoff/tutqo_core.toml tutqo_core
	tclsh layout/merge_fingers.tcl build/extracted/tutqo_core.spice $@

# doc/tutqo_core.png from the built core
layout-plot: doc/tutqo_core.png

doc/tutqo_core.png: build/gds/tutqo_core.gds doc/plot_layout.py
	klayout -zz -rd gds=build/gds/tutqo_core.gds -rd png=$@ \
		-rd lyp=$(KLAYOUT_KIT)/tech/sg13g2.lyp -r doc/plot_layout.py

# main job: the whole macro wakes from power-down at the typical corner
wake: seq
	signoff sim $(CONFIG) wake --corner typical --at temp=27

# any bench at any corner, for example make sim BENCH=lock CORNER=slow
sim: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

test: seq
	tclsh tests/layout_test.tcl
	tclsh tests/meas_test.tcl
	tclsh tests/model_test.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh tests/flow_test.tcl
	python3 tests/datasheet_test.py
	python3 tests/tuning_curves_test.py

signoff: seq
	signoff run $(CONFIG)

# README results table from the last sign-off of each configuration
results:
	python3 doc/results_table.py README.md build/signoff

# doc/wake_typical.png from the typical wake run of the last sign-off
plot:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plot_wake.py build/signoff/tutqo/spec/wake/typical/wake.dat doc/wake_typical.png \
		"wake at typical, extracted core, sign-off run of the whole configuration"

# doc/tuning_curves.csv from the model's curves bench at the three corners;
# the curves are written even when a row on them is missed
tuning-curves: seq model layout
	signoff sim $(CONFIG) curves --corner typical,slow,fast -j 3 --out build/tuning-curves; status=$$?; \
	python3 doc/tuning_curves.py build/tuning-curves doc/tuning_curves.csv && exit $$status

# doc/datasheet.rst tables and plots from the last sign-off and the last lock
# sweep; a plot whose run is not in build/ or doc/ is kept as committed
datasheet: results
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	if [ -f doc/tuning_curves.csv ]; then python3 doc/plot_tuning.py doc/tuning_curves.csv doc/tuning_curves.png; \
	else echo "no doc/tuning_curves.csv from make tuning-curves, so the datasheet has no tuning curves"; fi
	if [ -d build/lock-sweep ]; then python3 doc/plot_lock_sweep.py build/lock-sweep doc/lock_sweep.rst doc/lock_sweep_phase.png; \
	else echo "no build/lock-sweep from make lock-sweep, so doc/lock_sweep_phase.png is kept"; fi
	python3 doc/datasheet.py doc/datasheet.rst build/signoff

# records too long for CI, written into doc/ with their failures; the
# target still fails when a row is missed
lock-sweep: seq
	signoff sim $(CONFIG) lock --corner slow --samples 50 --at temp=-40,125 -j $(JOBS) --out build/lock-sweep > build/lock-sweep.log 2>&1; status=$$?; cat build/lock-sweep.log; \
	tclsh doc/record.tcl build/lock-sweep build/lock-sweep.log "Lock sweep" "make lock-sweep" runs > build/lock_sweep.rst && mv build/lock_sweep.rst doc/ && exit $$status

crossings: seq
	signoff sim runs/crossings.toml bias pd tune wake wake_low_tune detector core -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	tclsh doc/record.tcl build/crossings build/crossings.log "Crossings" "make crossings" > build/crossings.rst && mv build/crossings.rst doc/ && exit $$status

modes: seq
	signoff sim runs/modes.toml en_drop en_rerun vdd_step mode3 mode4 no_ibias no_clock -j $(JOBS) --out build/modes > build/modes.log 2>&1; status=$$?; cat build/modes.log; \
	tclsh doc/record.tcl build/modes build/modes.log "Mode changes" "make modes" > build/modes.rst && mv build/modes.rst doc/ && exit $$status

clean:
	rm -rf build
