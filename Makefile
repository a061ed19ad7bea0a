PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all seq test clean

all: seq

seq: build/seq/tileclock_seq.spice

build/seq/tileclock_seq.v: rtl/tileclock_seq.sv scripts/yosys_seq.tcl
	mkdir -p build/seq
	yosys -q -c scripts/yosys_seq.tcl -l build/seq/yosys.log

build/seq/tileclock_seq.spice: build/seq/tileclock_seq.v scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $< $(KIT_SPICE) $@ rtl/tileclock_seq.sv

test:
	tclsh tests/all.tcl

clean:
	rm -rf build/seq
