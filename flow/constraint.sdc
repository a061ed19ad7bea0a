current_design tileclock_seq

create_clock -name clk -period 3.125 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en}]
set_load 0.050 [get_ports ready]
set_load 0.040 [get_ports ring_en]
set_load 0.005 [get_ports clk_gated]

set_output_delay -clock clk -max 1.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# clk_gated is the gated clock into the CLK buffer and has no output delay. Its delay from clk and
# its duty cycle are simulated with the routed netlist in benches duty and macro.

# EN rises while the ring is held, so the first clk edge follows it by the ring's start-up and
# the reset release has no clk edge near it. Its fall clears every register at any time, and the
# gate latch keeps that away from the clock gate (bench en_fall).
set_false_path -from [get_ports en]

# ring_en is the OR of en, clk and the gate latch copy into the ring's footer, a loop through the
# ring that the transistor benches simulate, not a path to a register.
set_false_path -to [get_ports ring_en]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
