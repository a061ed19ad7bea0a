* analog part of tileclock: ring, D2S and CLK buffer; the sequencer sits between CLK_INT and CLK_GATED
.subckt tileclock_analog VC BAND0 BAND1 RING_EN CLK_INT CLK_GATED CLK VDD VSS
xring VC BAND0 BAND1 RING_EN s3p s3n VDD VSS tileclock_ring
xd2s s3p s3n RING_EN CLK_INT VDD VSS tileclock_d2s
xbuf CLK_GATED CLK VDD VSS tileclock_buf

* wire estimates
cs3p s3p VSS 3f
cs3n s3n VSS 3f
cclk_int CLK_INT VSS 4f
cclk_gated CLK_GATED VSS 4f
cclk CLK VSS 8f
.ends tileclock_analog
