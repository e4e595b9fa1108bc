# tutqo: build, main job and tests

export TMPDIR := /tmp
CONFIG := signoff/tutqo.toml
BENCH ?= wake
CORNER ?= typical
JOBS ?= 8

.PHONY: all seq wake sim test signoff results plot lock-sweep crossings modes clean

all: seq

seq: build/tutqo_seq.spice

build/tutqo_seq.spice: rtl/tutqo_seq.sv syn/tutqo_seq.tcl syn/sg13g2_cells.v
	mkdir -p build
	yosys -q -c syn/tutqo_seq.tcl

# main job: the whole macro wakes from power-down at the typical corner
wake: seq
	signoff sim $(CONFIG) wake --corner typical --at temp=27

# any bench at any corner, for example make sim BENCH=lock CORNER=slow
sim: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

test: seq
	tclsh tests/meas_test.tcl

signoff: seq
	signoff run $(CONFIG)

# README results table from the last sign-off of each configuration
results:
	python3 doc/results_table.py README.md build/signoff

# doc/wake_typical.png from the typical wake run of the last sign-off
plot:
	python3 doc/plot_wake.py build/signoff/tutqo/spec/wake/typical/wake.dat doc/wake_typical.png \
		"wake at typical, signoff run of the whole configuration"

# records too long for CI, written into doc/
lock-sweep: seq
	signoff sim $(CONFIG) lock --corner slow --samples 50 --at temp=-40,125 -j $(JOBS) --out build/lock-sweep
	tclsh doc/record.tcl build/lock-sweep "Lock sweep" "make lock-sweep" runs > build/lock_sweep.rst && mv build/lock_sweep.rst doc/

crossings: seq
	signoff sim runs/crossings.toml bias pd tune wake -j $(JOBS) --out build/crossings
	tclsh doc/record.tcl build/crossings "Crossings" "make crossings" > build/crossings.rst && mv build/crossings.rst doc/

modes: seq
	signoff sim runs/modes.toml en_drop vdd_step mode3 mode4 no_ibias no_clock -j $(JOBS) --out build/modes
	tclsh doc/record.tcl build/modes "Mode changes" "make modes" > build/modes.rst && mv build/modes.rst doc/

clean:
	rm -rf build
