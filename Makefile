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

# the sequencer through the stock ORFS flow, and its routed netlist with the SPEF wire loads
FLOW_RESULTS := build/flow/results/sky130hd/tileclock_seq/base
FLOW_SOURCES := rtl/tileclock_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/keep.tcl flow/open.tcl
.PHONY: flow
all: flow
check: flow

KIT_TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

flow: build/flow/tileclock_seq.spice build/flow/tileclock_clock_path.spice

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	mkdir -p build/flow
	flow/run.sh > build/flow/run.log 2>&1 || (tail -40 build/flow/run.log; exit 1)

build/flow/tileclock_seq.spice: $(FLOW_RESULTS)/6_final.odb scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $(FLOW_RESULTS)/6_final.v $(KIT_SPICE) $@ "rtl/tileclock_seq.sv by flow/run.sh" $(FLOW_RESULTS)/6_final.spef

# the clk to clk_gated path alone, for the duty bench
build/flow/tileclock_clock_path.spice: build/flow/tileclock_seq.spice scripts/clock_path.tcl
	tclsh scripts/clock_path.tcl $< $(KIT_SPICE) $(KIT_TT_LIB) $@

# the whole macro at typical
macro: flow pex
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
	rm -rf build/seq build/flow

# datasheet plots from the last signoff run; needs matplotlib
PYTHON ?= python3
plots:
	$(PYTHON) scripts/plots.py build/signoff/tileclock

# one block bench at one corner, outside CI
BENCH ?= ring
CORNER ?= tt
block: seq flow
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) --out build/blocks/$(BENCH)_$(CORNER)

# the drawn ring core: its layout, and Magic's netlist completed with the drawn junctions and the wells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_SCHEMATIC := ip/tileclock_ring.spice ip/tileclock_cell.spice ip/tileclock_band.spice ip/tileclock_bias.spice
.PHONY: layout pex layout_png
all: layout pex
check: pex

layout: build/layout/tileclock_ring.gds

# Magic returns 0 after a script error, so the well table, written last, tells whether the script ran through.
build/layout/tileclock_ring.gds: layout/tileclock_ring.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/tileclock_ring.wells
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tileclock_ring.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || ! test -s build/layout/tileclock_ring.wells; then cat build/layout/magic.log; exit 1; fi

pex: build/pex/tileclock_ring.spice

# Magic's netlist, the ring's leaf cells extracted alone with its taps, the completion, and its
# comparison with the schematic device by device (widths, junction areas, capacitor sizes), which LVS does not make.
# The table of lone cells is written last, so it tells whether Magic's script ran through.
PEX_SCRIPTS := scripts/ring_cells.tcl scripts/ring_pex.tcl scripts/completion.tcl scripts/ring_compare.tcl
build/pex/tileclock_ring.spice: build/layout/tileclock_ring.gds $(PEX_SCRIPTS) signoff/tileclock_ring.toml $(RING_SCHEMATIC)
	rm -rf $@ build/pex/cells
	mkdir -p build/pex
	signoff extract signoff/tileclock_ring.toml tileclock_ring -D completed=
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/ring_cells.tcl < /dev/null > build/pex/cells.log 2>&1
	@if grep -q "^Error" build/pex/cells.log || ! test -s build/pex/cells/cells.txt; then cat build/pex/cells.log; exit 1; fi
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/ring_pex.tcl build/extracted/tileclock_ring.spice build/pex/cells build/layout/tileclock_ring.wells $@
	tclsh scripts/ring_compare.tcl $@ > build/pex/compare.log || (cat build/pex/compare.log; rm -f $@; exit 1)

# the layout plot in doc/plots; needs the klayout module
layout_png: build/layout/tileclock_ring.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/plots/ring_layout.png

# outside CI: each block's shortest bench at the crossings of the specification's ranges, and the
# trim search over 20 mismatch samples; the tables are in $(CROSSINGS_OUT)/*/spec and $(MISMATCH_OUT)/spec.
# The crossings take --samples 0 because the included limits hold duty_mismatch, which would otherwise
# run 20 samples at each corner given.
CROSSINGS := ff_hot_1v62,ss_cold_1v98,ss_cold_rc_low,ff_cold_rc_high
CROSSINGS_OUT ?= build/crossings
MISMATCH_OUT ?= build/mismatch
.PHONY: crossings mismatch
crossings: seq flow pex
	status=0; \
	signoff sim benches/crossings.toml trim d2s buf en_fall duty sleep wellbias --corner $(CROSSINGS) --samples 0 -j 2 --out $(CROSSINGS_OUT)/ranges || status=1; \
	signoff sim benches/crossings.toml d2s buf duty --corner sf,fs --samples 0 -j 2 --out $(CROSSINGS_OUT)/skewed || status=1; \
	signoff sim benches/crossings.toml macro --corner ff_cold_vc_0v2,ff_cold_vc_1v4 --samples 0 -j 2 --out $(CROSSINGS_OUT)/band_ends || status=1; \
	exit $$status

mismatch: seq pex
	signoff sim benches/mismatch.toml trim --corner tt --samples 20 -j 2 --out $(MISMATCH_OUT)

# the model's table at every corner, build/model/tileclock_CORNER.tbl (about 3 CPU minutes a corner)
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
.PHONY: model-tables
model-tables: flow pex
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/tileclock.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	    cp build/model/$$corner/spec/model/$$corner/tileclock_$$corner.tbl build/model/ || exit 1; \
	done

# the sleep current once the held nodes have stopped drifting, at the five corners (review item F5)
SETTLED_OUT ?= build/sleep_settled
.PHONY: sleep_settled
sleep_settled: flow pex
	signoff sim benches/crossings.toml sleep_settled --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out $(SETTLED_OUT)
