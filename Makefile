# tutqo: build, main job and tests

export TMPDIR := /tmp
CONFIG := signoff/tutqo.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all seq layout layout-plot wake test signoff plot clean

all: seq layout

seq: build/tutqo_seq.spice

build/tutqo_seq.spice: rtl/tutqo_seq.sv syn/tutqo_seq.tcl syn/sg13g2_cells.v
	mkdir -p build
	yosys -q -c syn/tutqo_seq.tcl

# drawn core: the two-emitter npn13G2 from the kit's KLayout PCell, the rest in Magic
layout: build/gds/tutqo_core.gds

build/layout/npn13G2_nx2.gds: layout/npn13g2.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd out=$@ -r layout/npn13g2.py
	test -s $@

build/gds/tutqo_core.gds: layout/tutqo_core.tcl build/layout/npn13G2_nx2.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tutqo_core.tcl </dev/null
	test -s $@

# doc/tutqo_core.png from the built core
layout-plot: doc/tutqo_core.png

doc/tutqo_core.png: build/gds/tutqo_core.gds doc/plot_layout.py
	klayout -zz -rd gds=build/gds/tutqo_core.gds -rd png=$@ \
		-rd lyp=$(KLAYOUT_KIT)/tech/sg13g2.lyp -r doc/plot_layout.py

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
