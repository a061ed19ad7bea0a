* tileclock sleep current through EN falling
.include ip/tileclock_ring.spice
.include build/flow/tileclock_seq.spice

.include benches/sleep_macro.spi

* acct prints the analysis time
.option acct
.tran 10p 400n 0 50p

* idle current after the nodes have settled
.meas tran ring_avg avg i(vring) from=300n to=400n
.meas tran d2s_avg avg i(vd2s) from=300n to=400n
.meas tran buf_avg avg i(vbuf) from=300n to=400n
.meas tran seq_avg avg i(vseq) from=300n to=400n
.meas tran idd_ring_ua param='-ring_avg*1e6'
.meas tran idd_d2s_ua param='-d2s_avg*1e6'
.meas tran idd_buf_ua param='-buf_avg*1e6'
.meas tran idd_seq_ua param='-seq_avg*1e6'
.meas tran idd_ua param='-(ring_avg+d2s_avg+buf_avg)*1e6'

* the ring must have stopped with clk_int, ring_en and READY low
.meas tran ring_en_v max v(ring_en) from=300n to=400n
.meas tran clk_int_v max v(clk_int) from=300n to=400n
.meas tran ready_v max v(ready) from=300n to=400n
.end
