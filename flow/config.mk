export DESIGN_NAME = tileclock_seq
export DESIGN_NICKNAME = tileclock_seq
export PLATFORM = sky130hd

# ORFS synthesis; the kit latches and the clock gate are instantiated by name and pass through as
# Liberty cells
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tileclock_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the kit's half adders put 1.4 ns into the 4-bit count at the slow corner
export ADDER_MAP_FILE :=

# Slow and fast Liberty, the corners that the flow bench signs off. Each Liberty is a corner of its
# own, because a second Liberty read into one corner does not time it.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# eleven clock pins need no clkbuf_8 or clkbuf_16, which the tree builder picks by default
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# The outputs feed cells of the macro next to the block. A port buffer on clk_gated would add a
# stage to the CLK path.
export DONT_BUFFER_PORTS = 1

# The kit latches and the clock gate keep their cells and names. They are let go while the power
# grid and the clock tree are built, which must connect their pins.
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export PRE_PDN_TCL = $(PROJECT_ROOT)/flow/open.tcl
export POST_PDN_TCL = $(PROJECT_ROOT)/flow/keep.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/open.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/keep.tcl
