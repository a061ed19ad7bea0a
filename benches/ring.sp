ring frequency and current against band and vc

.param vcset=0.8 bit0=0 bit1=0 asleep=0
.include ip/tileclock_ring.spice

* supplies
vsource vsrc 0 {vdd}
rsource vsrc vdd 1
vdriver vddrv 0 {vdd}

* control and band pins
vcontrol vcsrc 0 {vcset}
rcontrol vcsrc vc 10k
vband0 b0src 0 pulse(0 {bit0*vdd} 0.2n 100p 100p 10u 20u)
rband0 b0src band0 1k
vband1 b1src 0 pulse(0 {bit1*vdd} 0.2n 100p 100p 10u 20u)
rband1 b1src band1 1k

* enable through a kit inverter
venable enb 0 pulse({vdd} {asleep*vdd} 2n 100p 100p 10u 20u)
xdriver enb 0 0 vddrv vddrv ring_en sky130_fd_sc_hd__inv_2

xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring

* d2s input on stage 3
xd2sn3p 0 s3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3p vdd s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2sn3n 0 s3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3n vdd s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd2s3p s3p 0 3f
cwd2s3n s3n 0 3f

.control
save v(s3p) v(s3n) i(vsource) v(vsrc) v(xring.vnw) v(xring.vpw)

* the 1.62 v corners run slowly, so they get a longer window
op
let vnw_bias = v(vsrc) - v(xring.vnw)
let vpw_bias = v(xring.vpw)
echo vnw_bias_v = $&vnw_bias
echo vpw_bias_v = $&vpw_bias
set tstop = 90n
set tstart = 50n
if v(vsrc) < 1.7
  set tstop = 220n
  set tstart = 120n
end
destroy all

foreach b1 0 1
  foreach b0 0 1
    foreach tag 02 08 14
      let code = 2*$b1 + $b0
      let vcnum = $tag/10
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam vcset = $&vcnum
      reset
      tran 5p $tstop
      let vd = v(s3p) - v(s3n)
      meas tran ta when vd=0 rise=1 td=$tstart
      meas tran tb when vd=0 rise=4 td=$tstart
      meas tran iavg avg i(vsource) from=ta to=tb
      let f = 3e-6/(tb - ta)
      let idd = -1e3*iavg
      set suffix = _vc$tag
      echo f_b$&code$suffix = $&f
      echo idd_b$&code$suffix = $&idd
      destroy all
    end
  end
end

* sleep current with ring_en low, bands off and on, after the band edges have settled
alterparam asleep = 1
alterparam vcset = 0.8
foreach b 0 1
  alterparam bit0 = $b
  alterparam bit1 = $b
  reset
  tran 1n 3u
  meas tran isleep avg i(vsource) from=2.5u to=3u
  let sleep = -1e6*isleep
  let code = 3*$b
  echo sleep_ua_b$&code = $&sleep
  destroy all
end
.endc
.end
