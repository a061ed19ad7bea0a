PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all seq macro test check clean plots block

all: seq

seq: build/seq/tileclock_seq.spice

build/seq/tileclock_seq.v: rtl/tileclock_seq.sv scripts/yosys_seq.tcl
	mkdir -p build/seq
	yosys -q -c scripts/yosys_seq.tcl -l build/seq/yosys.log

build/seq/tileclock_seq.spice: build/seq/tileclock_seq.v scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $< $(KIT_SPICE) $@ rtl/tileclock_seq.sv

# the whole macro at typical
macro: seq
	signoff sim signoff/tileclock.toml macro --corner tt

test:
	tclsh tests/all.tcl

# the tests, then signoff on every configuration, then the open items
check: seq test
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	    tclsh scripts/bench_times.tcl build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build/seq

# datasheet plots from the last signoff run; needs matplotlib
PYTHON ?= python3
plots:
	$(PYTHON) scripts/plots.py build/signoff/tileclock

# one block bench at one corner, outside CI
BENCH ?= ring
CORNER ?= tt
block: seq
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) --out build/blocks/$(BENCH)_$(CORNER)
