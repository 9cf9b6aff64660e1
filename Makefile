# aretank: build and check.
#   make        netlists from xschem, then the main job (rf and function) at typical
#   make test   what CI runs: unit tests, then signoff run on each configuration
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core trim_bank esd_clamps power_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist main test tests signoff clean
all: main

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o . ../../$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

main: netlist
	signoff sim signoff/aretank.toml rf --corner tt
	signoff sim signoff/aretank.toml function --corner tt

clean:
	rm -rf build
