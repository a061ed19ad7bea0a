yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output_dir build/seq

read_liberty -lib $liberty
read_slang rtl/tileclock_seq.sv --top tileclock_seq
hierarchy -check -top tileclock_seq

synth -top tileclock_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# tie cells and buffers so that the netlist has no constants or assigns
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports -format __
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
tee -o $output_dir/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output_dir/tileclock_seq.v
