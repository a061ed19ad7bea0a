# the kit latches and the clock gate keep their cells and names
set_dont_touch [get_cells {gate_hold clock_gate gate_mirror}]
