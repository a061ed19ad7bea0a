tileclock well bias with the ring held and running, and the generator's loop gain

.param vcset=0.8 asleep=1 wake=0
.include ip/tileclock_ring.spice

* supplies and pins
vsource vsrc 0 {vdd}
rsource vsrc vdd 1
vdriver vddrv 0 {vdd}
vcontrol vcsrc 0 {vcset}
rcontrol vcsrc vc 10k
rband0 band0 0 1k
rband1 band1 0 1k

* enable through a kit inverter
venable enb 0 pulse({asleep*vdd} {asleep*vdd*(1 - wake)} 5n 100p 100p 1 2)
xdriver enb 0 0 vddrv vddrv ring_en sky130_fd_sc_hd__inv_2

xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring

* d2s input on stage 3
xd2sn3p 0 s3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3p vdd s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2sn3n 0 s3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3n vdd s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd2s3p s3p 0 3f
cwd2s3n s3n 0 3f

* loop gain: a second generator whose sense input is fed from its p-well through the injection source,
* loaded by three cells at their balanced point and by the ring's well capacitance
vloop loopsrc 0 {vdd}
rloop loopsrc vloop 1
xbiasloop lnw lpw lsense vloop 0 tileclock_bias
vinject lsense lpw dc 0 ac 1
xcell1 l1n l1p l1n l1p l1p l1n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell2 l2n l2p l2n l2p l2p l2n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell3 l3n l3p l3n l3p l3p l3n lvc lfoot lnw lpw vloop 0 tileclock_cell
xloopfooter lfoot vloop 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
vloopvc lvcsrc 0 0.8
rloopvc lvcsrc lvc 10k
clnwwire lnw 0 10f
clpwwire lpw 0 10f
clpwjunction lpw vloop 50f
clnwjunction lnw 0 30f

.control
* held: ring_en low, the dc state of sleep
op
let held_vnw = vdd - v(xring.vnw)
let held_vpw = v(xring.vpw)
* body currents of the cells: junctions forward-biased by the wells
let nw = 0
let pw = 0
let nw = nw + @m.xring.xstage1.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm8.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm8.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm8.msky130_fd_pr__pfet_01v8[ibd]
let pw = pw + @m.xring.xstage1.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage1.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage1.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage1.xm2.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage2.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage2.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage2.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage2.xm2.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage3.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage3.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage3.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage3.xm2.msky130_fd_pr__nfet_01v8[ibd]
let held_nw_na = 1e9*nw
let held_pw_na = 1e9*pw
let gen = abs(@m.xring.xbias.xsource1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreference1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreplicap.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreplicap.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xring.xbias.xclampn.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xclampn.msky130_fd_pr__pfet_01v8[ibs])
let held_gen_na = 1e9*gen
let held_vdd_ua = -1e6*i(vsource)
echo "vnw_bias_held_v = $&held_vnw"
echo "vpw_bias_held_v = $&held_vpw"
echo "vnw_current_held_na = $&held_nw_na"
echo "vpw_current_held_na = $&held_pw_na"
echo "generator_current_held_na = $&held_gen_na"
echo "ring_vdd_held_ua = $&held_vdd_ua"

* loop gain in the held state: t = -v(lpw)/v(lsense)
ac dec 20 1 1g
let loopgain = -v(lpw)/v(lsense)
let gain_db = db(loopgain)
let phase_deg = 180*cph(loopgain)/pi
meas ac loop_dc_db find gain_db at=1
let loop_max_db = vecmax(gain_db)
echo "loop_gain_dc_db = $&loop_dc_db"

* where the loop rests on the clamp or on vss its gain stays below one, and no margin is defined
if loop_max_db > 0
  meas ac loop_ugf when gain_db=0 fall=1
  meas ac loop_phase find phase_deg when gain_db=0 fall=1
  let loop_pm = 180 + loop_phase
  let loop_ugf_khz = loop_ugf/1e3
  echo "loop_ugf_khz = $&loop_ugf_khz"
  echo "loop_pm_deg = $&loop_pm"
else
  echo "the loop gain stays below 0 dB (at most $&loop_max_db dB): the well rests on a limit and no phase margin is defined"
end
destroy all

* running: the balanced point with ring_en high gives the dc loads of the wells
alterparam asleep = 0
reset
op
let run_vnw = vdd - v(xring.vnw)
let run_vpw = v(xring.vpw)
* body currents of the cells: junctions forward-biased by the wells
let nw = 0
let pw = 0
let nw = nw + @m.xring.xstage1.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage1.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage1.xm8.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage2.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage2.xm8.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm5.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm5.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm10.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm10.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm6.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm6.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm9.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm9.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm7.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm7.msky130_fd_pr__pfet_01v8[ibd]
let nw = nw + @m.xring.xstage3.xm8.msky130_fd_pr__pfet_01v8[ibs] + @m.xring.xstage3.xm8.msky130_fd_pr__pfet_01v8[ibd]
let pw = pw + @m.xring.xstage1.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage1.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage1.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage1.xm2.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage2.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage2.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage2.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage2.xm2.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage3.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage3.xm1.msky130_fd_pr__nfet_01v8[ibd]
let pw = pw + @m.xring.xstage3.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xring.xstage3.xm2.msky130_fd_pr__nfet_01v8[ibd]
let run_nw_na = 1e9*nw
let run_pw_na = 1e9*pw
let gen = abs(@m.xring.xbias.xsource1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreference1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreplicap.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xreplicap.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xring.xbias.xclampn.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xring.xbias.xclampn.msky130_fd_pr__pfet_01v8[ibs])
let run_gen_na = 1e9*gen
echo "vnw_bias_v = $&run_vnw"
echo "vpw_bias_v = $&run_vpw"
echo "vnw_current_na = $&run_nw_na"
echo "vpw_current_na = $&run_pw_na"
echo "generator_current_na = $&run_gen_na"
destroy all

* wake from the held state: the largest bias either well reaches, and its step
alterparam asleep = 1
alterparam wake = 1
reset
save vsrc xring.vnw xring.vpw s3p s3n
tran 10p 80n 0 10p
let nw_bias = v(vsrc) - v(xring.vnw)
let pw_bias = v(xring.vpw)
meas tran nw_before find nw_bias at=4n
meas tran pw_before find pw_bias at=4n
meas tran nw_peak max nw_bias from=5n to=80n
meas tran pw_peak max pw_bias from=5n to=80n
meas tran nw_low min nw_bias from=5n to=80n
meas tran pw_low min pw_bias from=5n to=80n
let nw_step_mv = 1e3*(max(abs(nw_peak - nw_before), abs(nw_low - nw_before)))
let pw_step_mv = 1e3*(max(abs(pw_peak - pw_before), abs(pw_low - pw_before)))
echo "vnw_bias_wake_max_v = $&nw_peak"
echo "vpw_bias_wake_max_v = $&pw_peak"
echo "vnw_wake_step_mv = $&nw_step_mv"
echo "vpw_wake_step_mv = $&pw_step_mv"
.endc
.end
