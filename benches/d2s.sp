D2S, clock gate and CLK buffer driven by antiphase sines in place of ring stage 3

.param fclk=256e6 vcm=0.9 vamp=0.3 enable=1

* supply through 1 ohm, one ammeter a block
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vid2s vdd vdd_d2s 0
vigate vdd vdd_gate 0
vibuf vdd vdd_buf 0

* stage 3 stand-in through a ring-like source impedance
vinp sine_p 0 sin({vcm} {vamp} {fclk})
vinn sine_n 0 sin({vcm} {-vamp} {fclk})
rinp sine_p s3p 3k
rinn sine_n s3n 3k
cs3p s3p 0 5f
cs3n s3n 0 5f

* ring_en through 1k
ven enable_source 0 {enable*vdd}
ren enable_source ring_en 1k

xd2s s3p s3n ring_en clk_int vdd_d2s 0 tileclock_d2s

* sequencer loads on clk_int
xgate clk_int vdd_gate 0 0 vdd_gate vdd_gate clk_gated sky130_fd_sc_hd__dlclkp_1
xseq1 clk_int 0 0 vdd_gate vdd_gate seq1 sky130_fd_sc_hd__inv_1
xseq2 clk_int 0 0 vdd_gate vdd_gate seq2 sky130_fd_sc_hd__inv_1
cclk_int clk_int 0 4f
cclk_gated clk_gated 0 3f

xbuf clk_gated clk vdd_buf 0 tileclock_buf
cload clk 0 0.5p

.control
set wr_singlescale
save v(vdd_source) v(s3p) v(s3n) v(clk_int) v(clk_gated) v(clk) i(vid2s) i(vigate) i(vibuf)
let worst_low = 100
let worst_high = 0
foreach vcm 0.5 0.7 0.9 1.1 1.25 1.4
  foreach fclk 218e6 256e6 294e6
    alterparam vcm = $vcm
    alterparam fclk = $fclk
    reset
    tran 2p 45n 0
    let th = v(vdd_source)[0]/2
    let vdiff = v(s3p) - v(s3n)
    meas tran t0 when v(clk)=$&th rise=1 td=15n
    meas tran t5 when v(clk)=$&th rise=6 td=15n
    let high = 0
    let k = 1
    while k <= 5
      meas tran tr when v(clk)=$&th rise=$&k td=15n
      meas tran tf when v(clk)=$&th fall=$&k td=$&t0
      let high = high + tf - tr
      let k = k + 1
    end
    let duty = 100*high/(t5 - t0)
    meas tran ir when vdiff=0 rise=1 td=$&t0
    meas tran if when vdiff=0 fall=1 td=$&t0
    meas tran dr when v(clk_int)=$&th rise=1 td=$&ir
    meas tran df when v(clk_int)=$&th fall=1 td=$&if
    meas tran gr when v(clk_gated)=$&th rise=1 td=$&dr
    meas tran gf when v(clk_gated)=$&th fall=1 td=$&df
    meas tran br when v(clk)=$&th rise=1 td=$&gr
    meas tran bf when v(clk)=$&th fall=1 td=$&gf
    let skew_d2s = 1e12*((dr - ir) - (df - if))
    let skew_gate = 1e12*((gr - dr) - (gf - df))
    let skew_buf = 1e12*((br - gr) - (bf - gf))
    meas tran id2s avg i(vid2s) from=$&t0 to=$&t5
    meas tran igate avg i(vigate) from=$&t0 to=$&t5
    meas tran ibuf avg i(vibuf) from=$&t0 to=$&t5
    echo "case vcm $vcm fclk $fclk"
    print duty skew_d2s skew_gate skew_buf
    let idd_d2s_ma = 1e3*id2s
    let idd_buf_ma = 1e3*ibuf
    let idd_gate_ma = 1e3*igate
    print idd_d2s_ma idd_gate_ma idd_buf_ma
    if duty < worst_low
      let worst_low = duty
    end
    if duty > worst_high
      let worst_high = duty
    end
  end
end
let duty_min_pct = worst_low
let duty_max_pct = worst_high
print duty_min_pct duty_max_pct

* sleep with the inputs parked at common mode
alterparam vcm = 1.1
alterparam vamp = 0
alterparam enable = 0
reset
tran 10p 30n 0
meas tran sd2s avg i(vid2s) from=20n to=30n
meas tran sbuf avg i(vibuf) from=20n to=30n
meas tran clk_sleep max v(clk) from=20n to=30n
let sleep_d2s_ua = 1e6*sd2s
let sleep_buf_ua = 1e6*sbuf
print sleep_d2s_ua sleep_buf_ua clk_sleep
.endc
.end
