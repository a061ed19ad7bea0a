CLK buffer into 0.5 pF behind a kit clock gate, clocked by an ideal 50% pulse

.param fclk=256e6 gate=1

* supply through 1 ohm, one ammeter a block
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vigate vdd vdd_gate 0
vibuf vdd vdd_buf 0

* clk_int stand-in through 1k with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk_int 1k
cclk_int clk_int 0 2f
vgate_source gate_source 0 {gate*vdd}
rgate gate_source gate 1k

xgate clk_int gate 0 0 vdd_gate vdd_gate clk_gated sky130_fd_sc_hd__dlclkp_1
cclk_gated clk_gated 0 4f
xbuf clk_gated clk vdd_buf 0 tileclock_buf
cload clk 0 0.5p

.control
save v(vdd_source) v(clk_gated) v(clk) i(vibuf)
foreach fclk 218e6 256e6 294e6
  alterparam fclk = $fclk
  reset
  tran 5p 20n 0 10p
  let th = v(vdd_source)[0]/2
  let lo = v(vdd_source)[0]/10
  let hi = v(vdd_source)[0]*0.9

  meas tran g0 when v(clk_gated)=$&th rise=1 td=8n
  meas tran g1 when v(clk_gated)=$&th fall=1 td=$&g0
  meas tran g2 when v(clk_gated)=$&th rise=1 td=$&g1
  meas tran b0 when v(clk)=$&th rise=1 td=$&g0
  meas tran b1 when v(clk)=$&th fall=1 td=$&g1
  meas tran b2 when v(clk)=$&th rise=1 td=$&g2
  let duty_gated = 100*(g1 - g0)/(g2 - g0)
  let duty_clk = 100*(b1 - b0)/(b2 - b0)
  let skew_buf_ps = 1e12*((b0 - g0) - (b1 - g1))
  meas tran rise_clk trig v(clk) val=$&lo rise=1 td=$&g1 targ v(clk) val=$&hi rise=1 td=$&g1
  meas tran fall_clk trig v(clk) val=$&hi fall=1 td=$&g0 targ v(clk) val=$&lo fall=1 td=$&g0
  let rise_clk_ps = 1e12*rise_clk
  let fall_clk_ps = 1e12*fall_clk
  meas tran ibuf avg i(vibuf) from=$&g0 to=$&g2
  let idd_buf_ma = 1e3*ibuf
  echo "buffer at $fclk"
  print duty_gated duty_clk skew_buf_ps rise_clk_ps fall_clk_ps idd_buf_ma
  destroy all
end

* sleep: the gate holds the buffer input low
alterparam gate = 0
reset
tran 10p 20n 0
meas tran sbuf avg i(vibuf) from=10n to=20n
meas tran clk_sleep max v(clk) from=10n to=20n
let sleep_buf_ua = 1e6*sbuf
print sleep_buf_ua clk_sleep
.endc
.end
