* tileclock sleep current once the held nodes have stopped drifting
.include ip/tileclock_ring.spice
.include build/flow/tileclock_seq.spice

.include benches/sleep_macro.spi

* The held nodes drift for microseconds after the ring stops, so the run goes on to 20 us.
* Steps may grow to 20 ns once the ring is held.
.option acct
.tran 10p 20u 0 20n

* analog current in three windows: the CI window, and two later ones
.meas tran short_avg avg par('i(vring)+i(vd2s)+i(vbuf)') from=300n to=400n
.meas tran middle_avg avg par('i(vring)+i(vd2s)+i(vbuf)') from=4u to=5u
.meas tran late_avg avg par('i(vring)+i(vd2s)+i(vbuf)') from=19u to=20u
.meas tran ring_late avg i(vring) from=19u to=20u
.meas tran seq_late avg i(vseq) from=19u to=20u
.meas tran idd_short_ua param='-short_avg*1e6'
.meas tran idd_middle_ua param='-middle_avg*1e6'
.meas tran idd_settled_ua param='-late_avg*1e6'
.meas tran idd_ring_settled_ua param='-ring_late*1e6'
.meas tran idd_seq_settled_ua param='-seq_late*1e6'
.meas tran ring_en_v max v(ring_en) from=19u to=20u
.end
