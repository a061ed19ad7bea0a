* one supply source per block, so each share is seen
vring ring_source 0 {vdd}
rring ring_source vdd_ring 1
vd2s d2s_source 0 {vdd}
rd2s d2s_source vdd_d2s 1
vbuf buf_source 0 {vdd}
rbuf buf_source vdd_buf 1
vseq seq_source 0 {vdd}
rseq seq_source vdd_seq 1

* static pins through 1 kOhm; band 0 leaves every holder on
vvc vc_source 0 0.8
rvc vc_source vc 10k
rband0 band0 0 1k
rband1 band1 0 1k
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 100n 1)
ren en_source en 1k

* the macro as in tileclock.spice, split over the four sources
xring vc band0 band1 ring_en s3p s3n vdd_ring 0 tileclock_ring
xd2s s3p s3n ring_en clk_int vdd_d2s 0 tileclock_d2s
xseq clk_int en ring_en clk_gated ready vdd_seq 0 tileclock_seq
xbuf clk_gated clk vdd_buf 0 tileclock_buf
cs3p s3p 0 3f
cs3n s3n 0 3f
cclk_int clk_int 0 4f
cclk_gated clk_gated 0 4f
cring_en ring_en 0 6f
cclk clk 0 0.5p
cready ready 0 50f

* held state before EN rises, so the wake starts from the kick as in use
.ic v(clk_int)=0 v(xseq.gate_high)=0
