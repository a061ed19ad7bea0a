* tileclock macro; decks include tileclock_ring, tileclock_analog and the sequencer netlist before this file
.subckt tileclock VDD VSS VC BAND1 BAND0 EN CLK READY
xanalog VC BAND0 BAND1 ring_en clk_int clk_gated CLK VDD VSS tileclock_analog
xseq clk_int EN ring_en clk_gated READY VDD VSS tileclock_seq

* wire estimates
cring_en ring_en VSS 6f
cready READY VSS 3f
.ends tileclock
