tileclock well bias with the ring held, running and waking, and the current the wells draw

.param vcset=0.8 asleep=1 wake=0 nwhold=0 pwhold=0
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

* enable through a kit inverter
venable enb 0 pulse({asleep*vdd} {asleep*vdd*(1 - wake)} 5n 100p 100p 1 2)
xdriver enb 0 0 vddrv vddrv ring_en sky130_fd_sc_hd__inv_2

xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring

* d2s input on stage 3
xd2sn3p 0 s3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3p vdd s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2sn3n 0 s3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3n vdd s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* generator copy
* The ring's wells are inner nets of the extracted netlist with no device to probe. A copy of the
* generator on its own supply, its wells held at the ring's values, delivers what the ring's wells draw,
* positive where their junctions are forward-biased.
vcopy vcopy 0 {vdd}
xcopy copynw copypw copypw vcopy 0 tileclock_bias
vnwhold vcopy copynw dc {nwhold}
vpwhold copypw 0 dc {pwhold}

.control
* held: ring_en low, the dc state of sleep
op
let nw_bias = v(vsrc) - v(xring.vnw)
let pw_bias = v(xring.vpw)
alterparam nwhold = $&nw_bias
alterparam pwhold = $&pw_bias
reset
op
let held_vnw = v(vsrc) - v(xring.vnw)
let held_vpw = v(xring.vpw)
let held_nw_na = 1e9*i(vnwhold)
let held_pw_na = 1e9*i(vpwhold)
let held_ring_ua = -1e6*i(vsource)
let held_generator_ua = -1e6*i(vcopy)
echo "vnw_bias_held_v = $&held_vnw"
echo "vpw_bias_held_v = $&held_vpw"
echo "vnw_current_held_na = $&held_nw_na"
echo "vpw_current_held_na = $&held_pw_na"
echo "ring_vdd_held_ua = $&held_ring_ua"
echo "generator_vdd_held_ua = $&held_generator_ua"
destroy all

* running: the balanced point with ring_en high
alterparam asleep = 0
reset
op
let nw_bias = v(vsrc) - v(xring.vnw)
let pw_bias = v(xring.vpw)
alterparam nwhold = $&nw_bias
alterparam pwhold = $&pw_bias
reset
op
let run_vnw = v(vsrc) - v(xring.vnw)
let run_vpw = v(xring.vpw)
let run_nw_na = 1e9*i(vnwhold)
let run_pw_na = 1e9*i(vpwhold)
echo "vnw_bias_v = $&run_vnw"
echo "vpw_bias_v = $&run_vpw"
echo "vnw_current_na = $&run_nw_na"
echo "vpw_current_na = $&run_pw_na"
destroy all

* wake from the held state: the largest bias either well reaches, and its step
alterparam asleep = 1
alterparam wake = 1
reset
save vsrc xring.vnw xring.vpw
tran 10p 80n 0 10p
let nw_bias = v(vsrc) - v(xring.vnw)
let pw_bias = v(xring.vpw)
meas tran nw_before find nw_bias at=4n
meas tran pw_before find pw_bias at=4n
meas tran nw_peak max nw_bias from=5n to=80n
meas tran pw_peak max pw_bias from=5n to=80n
meas tran nw_low min nw_bias from=5n to=80n
meas tran pw_low min pw_bias from=5n to=80n
let nw_rise = abs(nw_peak - nw_before)
let nw_fall = abs(nw_low - nw_before)
let pw_rise = abs(pw_peak - pw_before)
let pw_fall = abs(pw_low - pw_before)
let nw_step_mv = 500*(nw_rise + nw_fall + abs(nw_rise - nw_fall))
let pw_step_mv = 500*(pw_rise + pw_fall + abs(pw_rise - pw_fall))
echo "vnw_bias_wake_max_v = $&nw_peak"
echo "vpw_bias_wake_max_v = $&pw_peak"
echo "vnw_wake_step_mv = $&nw_step_mv"
echo "vpw_wake_step_mv = $&pw_step_mv"
* the larger of the two, for the row wells_bias
let bias_max = max(nw_peak, pw_peak)
echo "bias_wake_max_v = $&bias_max"
* the analysis time, for the CPU table of make check
rusage time
.endc
.end
