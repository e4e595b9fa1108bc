# tutqo: build, main job and tests

export TMPDIR := /tmp
CONFIG := signoff/tutqo.toml

.PHONY: all seq wake test signoff plot clean

all: seq

seq: build/tutqo_seq.spice

build/tutqo_seq.spice: rtl/tutqo_seq.sv syn/tutqo_seq.tcl syn/sg13g2_cells.v
	mkdir -p build
	yosys -q -c syn/tutqo_seq.tcl

# main job: the whole macro wakes from power-down at the typical corner
wake: seq
	signoff sim $(CONFIG) wake --corner typical --at temp=27

test: seq
	tclsh tests/meas_test.tcl

signoff: seq
	signoff run $(CONFIG)

# doc/wake_typical.png from the typical wake run of the last sign-off
plot:
	python3 doc/plot_wake.py build/signoff/tutqo/spec/wake/typical/wake.dat doc/wake_typical.png \
		"wake at typical, schematic, signoff run of the whole configuration"

clean:
	rm -rf build
