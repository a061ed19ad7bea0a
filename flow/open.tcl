# The power grid connects the supply pins, and the clock tree rewires the clock pins, of the kit
# latches and the clock gate. Neither step resizes a cell.
unset_dont_touch [get_cells {gate_hold clock_gate gate_mirror}]
