tileclock well drive against current forced out of the n-well and into the p-well

.param vcset=0.8 awake=1 tonw=0 topw=0 sleepnw=0 sleeppw=0
.include ip/tileclock_ring.spice
.include ip/tileclock_bias.spice

* supplies and pins
vsource vsrc 0 {vdd}
rsource vsrc vdd 1
vdriver vddrv 0 {vdd}
vcontrol vcsrc 0 {vcset}
rcontrol vcsrc vc 10k
rband0 band0 0 1k
rband1 band1 0 1k

* enable through a kit inverter, rising at 5 ns
venable enb 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd*(1 - awake)})
xdriver enb 0 0 vddrv vddrv ring_en sky130_fd_sc_hd__inv_2

xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring

* d2s input on stage 3
xd2sn3p 0 s3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3p vdd s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2sn3n 0 s3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3n vdd s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection while the ring runs: 20 uA from 150 to 250 ns, 100 uA for 10 ns at 300 ns (1 pC),
* 1 mA for 10 ns at 400 ns (10 pC); out of the n-well in one run, into the p-well in the other
inw xring.vnw 0 pwl(0 0 150n 0 150.1n {20u*tonw} 250n {20u*tonw} 250.1n 0 300n 0 300.1n {100u*tonw}
+ 310n {100u*tonw} 310.1n 0 400n 0 400.1n {1m*tonw} 410n {1m*tonw} 410.1n 0)
ipw 0 xring.vpw pwl(0 0 150n 0 150.1n {20u*topw} 250n {20u*topw} 250.1n 0 300n 0 300.1n {100u*topw}
+ 310n {100u*topw} 310.1n 0 400n 0 400.1n {1m*topw} 410n {1m*topw} 410.1n 0)

* injection in sleep
isleepnw xring.vnw 0 dc {20u*sleepnw}
isleeppw 0 xring.vpw dc {20u*sleeppw}

.control
set largest_1pc = 0
set largest_10pc = 0
set worst_recovery = 0
set stopped = 0

* one run for each well
foreach run 1 2
  if $run = 1
    alterparam tonw = 1
    alterparam topw = 0
  else
    alterparam tonw = 0
    alterparam topw = 1
  end
  reset
  save vdd s3p s3n xring.vnw xring.vpw
  tran 25p 1420n 0 25p
  let nw_bias = v(vdd) - v(xring.vnw)
  let pw_bias = v(xring.vpw)
  let differential = v(s3p) - v(s3n)

  * dc: the forced well's bias, averaged over 20 ns to take out the ring's ripple
  meas tran nw_before avg nw_bias from=130n to=150n
  meas tran pw_before avg pw_bias from=130n to=150n
  meas tran nw_forced avg nw_bias from=230n to=250n
  meas tran pw_forced avg pw_bias from=230n to=250n
  if $run = 1
    let shift_mv = 1000*abs(nw_forced - nw_before)
    echo "nw_dc_shift_mv = $&shift_mv"
  else
    let shift_mv = 1000*abs(pw_forced - pw_before)
    echo "pw_dc_shift_mv = $&shift_mv"
  end

  * 1 pC: the largest forward bias of either well from the pulse on
  meas tran nw_1pc max nw_bias from=300n to=380n
  meas tran pw_1pc max pw_bias from=300n to=380n
  let peak_1pc = (nw_1pc + pw_1pc + abs(nw_1pc - pw_1pc))/2
  let largest = ($largest_1pc + peak_1pc + abs($largest_1pc - peak_1pc))/2
  set largest_1pc = "$&largest"

  * 10 pC: the peak, then each well 1 us after the pulse starts against its bias before it
  meas tran nw_10pc max nw_bias from=400n to=480n
  meas tran pw_10pc max pw_bias from=400n to=480n
  let peak_10pc = (nw_10pc + pw_10pc + abs(nw_10pc - pw_10pc))/2
  let largest = ($largest_10pc + peak_10pc + abs($largest_10pc - peak_10pc))/2
  set largest_10pc = "$&largest"
  meas tran nw_settled avg nw_bias from=360n to=400n
  meas tran pw_settled avg pw_bias from=360n to=400n
  meas tran nw_after avg nw_bias from=1390n to=1410n
  meas tran pw_after avg pw_bias from=1390n to=1410n
  let nw_off = abs(nw_after - nw_settled)
  let pw_off = abs(pw_after - pw_settled)
  let recovery_mv = 500*(nw_off + pw_off + abs(nw_off - pw_off))
  let worst = ($worst_recovery + recovery_mv + abs($worst_recovery - recovery_mv))/2
  set worst_recovery = "$&worst"

  * the ring still runs if stage 3 swings by more than 0.4 V after the pulse
  meas tran swing_high max differential from=1300n to=1420n
  meas tran swing_low min differential from=1300n to=1420n
  let swing = swing_high - swing_low
  if swing < 0.4
    set stopped = 1
  end
  if $run = 1
    echo "nw_bias_1pc_v = $&peak_1pc"
    echo "nw_bias_10pc_v = $&peak_10pc"
    echo "nw_recover_10pc_mv = $&recovery_mv"
    echo "nw_swing_after_10pc_v = $&swing"
  else
    echo "pw_bias_1pc_v = $&peak_1pc"
    echo "pw_bias_10pc_v = $&peak_10pc"
    echo "pw_recover_10pc_mv = $&recovery_mv"
    echo "pw_swing_after_10pc_v = $&swing"
  end
  * the analysis time of each run, for the CPU table of make check
  rusage time
  destroy all
end

echo "bias_1pc_max_v = $largest_1pc"
echo "bias_10pc_peak_v = $largest_10pc"
echo "recover_10pc_mv = $worst_recovery"
echo "ring_stopped_10pc = $stopped"

* sleep: ring_en low, 20 uA into one well at a time
alterparam tonw = 0
alterparam topw = 0
alterparam awake = 0
alterparam sleepnw = 1
reset
op
let sleep_nw = v(vdd) - v(xring.vnw)
set sleep_nw_bias = "$&sleep_nw"
alterparam sleepnw = 0
alterparam sleeppw = 1
reset
op
let sleep_pw = v(xring.vpw)
let sleep_nw = $sleep_nw_bias
echo "sleep_nw_bias_20ua_v = $&sleep_nw"
echo "sleep_pw_bias_20ua_v = $&sleep_pw"
let sleep_max = (sleep_nw + sleep_pw + abs(sleep_nw - sleep_pw))/2
echo "sleep_bias_20ua_max_v = $&sleep_max"
.endc
.end
