D2S with its clk_int loads, then an open clock gate and the CLK buffer, driven by antiphase sines in place of ring stage 3

.param fclk=256e6 vcm=1.0 vswing=0.6 enable=1 tpark=1

* supply through 1 ohm, one ammeter a block
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vid2s vdd vdd_d2s 0
vigate vdd vdd_gate 0
vibuf vdd vdd_buf 0

* stage 3 stand-in, vswing peak to peak on each side
vinp sine_p 0 sin({vcm} {vswing/2} {fclk})
vinn sine_n 0 sin({vcm} {-vswing/2} {fclk})
rinp sine_p s3p 1k
rinn sine_n s3n 1k
cs3p s3p 0 4f
cs3n s3n 0 4f

* ring_en through 1k with 100 ps edges
ven enable_source 0 pulse(0 {enable*vdd} 0 100p 100p {tpark} 2)
ren enable_source ring_en 1k
cring_en ring_en 0 3f

xd2s s3p s3n ring_en clk_int vdd_d2s 0 tileclock_d2s

* sequencer clock pins on clk_int
vgate_source gate_source 0 {vdd}
rgate gate_source gate 1k
xgate clk_int gate 0 0 vdd_gate vdd_gate clk_gated sky130_fd_sc_hd__dlclkp_1
xflop1 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q3 sky130_fd_sc_hd__dfrtp_1
xflop4 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q4 sky130_fd_sc_hd__dfrtp_1
xflop5 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q5 sky130_fd_sc_hd__dfrtp_1
xflop6 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q6 sky130_fd_sc_hd__dfrtp_1
xflop7 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q7 sky130_fd_sc_hd__dfrtp_1
xflop8 clk_int 0 vdd_gate 0 0 vdd_gate vdd_gate q8 sky130_fd_sc_hd__dfrtp_1
xenable 0 clk_int 0 0 0 vdd_gate vdd_gate ring_en_seq sky130_fd_sc_hd__or3_1
xmirror 0 clk_int 0 0 vdd_gate vdd_gate mirror sky130_fd_sc_hd__dlxtn_1
cclk_int clk_int 0 2f
cclk_gated clk_gated 0 4f

xbuf clk_gated clk vdd_buf 0 tileclock_buf
cload clk 0 0.5p

.control
set wr_singlescale
save v(vdd_source) v(s3p) v(s3n) v(ring_en) v(clk_int) v(clk_gated) v(clk) i(vid2s) i(vigate) i(vibuf)

* duty at the nominal input, then over common mode and swing
set d2s_min = 100
set d2s_max = 0
set chain_min = 100
set chain_max = 0
foreach fclk 218e6 256e6 294e6
  foreach input 1 2 3 4 5
    set vcm = 1.0
    set vswing = 0.6
    if $input > 1
      set vcm = 0.8
      set vswing = 0.3
    end
    if $input > 2
      set vswing = 0.8
    end
    if $input > 3
      set vcm = 1.2
    end
    if $input = 4
      set vswing = 0.3
    end
    alterparam vcm = $vcm
    alterparam vswing = $vswing
    alterparam fclk = $fclk
    reset
    tran 5p 38n 0 10p
    let th = v(vdd_source)[0]/2
    let lo = v(vdd_source)[0]/10
    let hi = v(vdd_source)[0]*0.9
    let vdiff = v(s3p) - v(s3n)

    meas tran t0 when v(clk_int)=$&th rise=1 td=10n
    meas tran t5 when v(clk_int)=$&th rise=6 td=10n
    let high = 0
    let k = 1
    while k <= 5
      meas tran tr when v(clk_int)=$&th rise=$&k td=10n
      meas tran tf when v(clk_int)=$&th fall=$&k td=$&t0
      let high = high + tf - tr
      let k = k + 1
    end
    let duty_d2s = 100*high/(t5 - t0)

    meas tran c0 when v(clk)=$&th rise=1 td=10n
    meas tran c5 when v(clk)=$&th rise=6 td=10n
    let high = 0
    let k = 1
    while k <= 5
      meas tran tr when v(clk)=$&th rise=$&k td=10n
      meas tran tf when v(clk)=$&th fall=$&k td=$&c0
      let high = high + tf - tr
      let k = k + 1
    end
    let duty_chain = 100*high/(c5 - c0)
    echo "case $fclk $vcm $vswing d2s $&duty_d2s chain $&duty_chain"

    if duty_d2s < $d2s_min
      set d2s_min = "$&duty_d2s"
    end
    if duty_d2s > $d2s_max
      set d2s_max = "$&duty_d2s"
    end
    if duty_chain < $chain_min
      set chain_min = "$&duty_chain"
    end
    if duty_chain > $chain_max
      set chain_max = "$&duty_chain"
    end

    if $input = 1
      meas tran in_rise when vdiff=0 rise=1 td=$&t0
      meas tran in_fall when vdiff=0 fall=1 td=$&t0
      meas tran d2s_rise when v(clk_int)=$&th rise=1 td=$&in_rise
      meas tran d2s_fall when v(clk_int)=$&th fall=1 td=$&in_fall
      meas tran gate_rise when v(clk_gated)=$&th rise=1 td=$&d2s_rise
      meas tran gate_fall when v(clk_gated)=$&th fall=1 td=$&d2s_fall
      meas tran buf_rise when v(clk)=$&th rise=1 td=$&gate_rise
      meas tran buf_fall when v(clk)=$&th fall=1 td=$&gate_fall
      let skew_d2s_ps = 1e12*((d2s_rise - in_rise) - (d2s_fall - in_fall))
      let skew_gate_ps = 1e12*((gate_rise - d2s_rise) - (gate_fall - d2s_fall))
      let skew_buf_ps = 1e12*((buf_rise - gate_rise) - (buf_fall - gate_fall))
      meas tran low_d2s when v(clk_int)=$&th fall=1 td=$&t0
      meas tran low_clk when v(clk)=$&th fall=1 td=$&c0
      meas tran rise_d2s trig v(clk_int) val=$&lo rise=1 td=$&low_d2s targ v(clk_int) val=$&hi rise=1 td=$&low_d2s
      meas tran fall_d2s trig v(clk_int) val=$&hi fall=1 td=$&t0 targ v(clk_int) val=$&lo fall=1 td=$&t0
      meas tran rise_clk trig v(clk) val=$&lo rise=1 td=$&low_clk targ v(clk) val=$&hi rise=1 td=$&low_clk
      meas tran fall_clk trig v(clk) val=$&hi fall=1 td=$&c0 targ v(clk) val=$&lo fall=1 td=$&c0
      meas tran id2s avg i(vid2s) from=$&t0 to=$&t5
      meas tran igate avg i(vigate) from=$&t0 to=$&t5
      meas tran ibuf avg i(vibuf) from=$&t0 to=$&t5
      let rise_d2s_ps = 1e12*rise_d2s
      let fall_d2s_ps = 1e12*fall_d2s
      let rise_clk_ps = 1e12*rise_clk
      let fall_clk_ps = 1e12*fall_clk
      let idd_d2s_ma = 1e3*id2s
      let idd_gate_ma = 1e3*igate
      let idd_buf_ma = 1e3*ibuf
      echo "nominal input at $fclk"
      print duty_d2s duty_chain skew_d2s_ps skew_gate_ps skew_buf_ps
      print rise_d2s_ps fall_d2s_ps rise_clk_ps fall_clk_ps
      print idd_d2s_ma idd_gate_ma idd_buf_ma
    end
    destroy all
  end
end
echo "d2s_duty_min_pct = $d2s_min"
echo "d2s_duty_max_pct = $d2s_max"
echo "chain_duty_min_pct = $chain_min"
echo "chain_duty_max_pct = $chain_max"

* park: ring_en falls 0.3 ns into a high phase while the inputs keep running
alterparam fclk = 294e6
alterparam vcm = 1.0
alterparam vswing = 0.8
reset
tran 5p 22n 0 10p
let th = v(vdd_source)[0]/2
meas tran high_start when v(clk_int)=$&th rise=1 td=19n
let tfall = high_start + 0.2n
set tfall = "$&tfall"
destroy all
alterparam tpark = $tfall
reset
tran 5p 30n 0 10p
let th = v(vdd_source)[0]/2
let lo = v(vdd_source)[0]/10
let vrail = v(vdd_source)[0]
meas tran en_fall when v(ring_en)=$&th fall=1
meas tran out_low when v(clk_int)=$&lo fall=1 td=$&en_fall
meas tran clk_int_parked max v(clk_int) from=25n to=30n
let park_ps = 1e12*(out_low - en_fall)
print park_ps clk_int_parked
set vrail = "$&vrail"
destroy all

* sleep with the inputs parked at common mode, then at the rail
alterparam enable = 0
foreach vcm 1.2 $vrail
  alterparam vcm = $vcm
  alterparam vswing = 0
  reset
  tran 10p 20n 0
  meas tran sd2s avg i(vid2s) from=10n to=20n
  meas tran sbuf avg i(vibuf) from=10n to=20n
  meas tran clk_int_sleep max v(clk_int) from=10n to=20n
  let sleep_d2s_ua = 1e6*sd2s
  let sleep_buf_ua = 1e6*sbuf
  echo "sleep, inputs at $vcm V"
  print sleep_d2s_ua sleep_buf_ua clk_int_sleep
  destroy all
end
.endc
.end
