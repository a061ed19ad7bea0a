tileclock well bias with the ring held, running and waking, and the current of the well drive

.param vcset=0.8 asleep=1 wake=0 copyon=0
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

* drive copy
* The ring's drive sits inside the extracted netlist with no supply of its own. A copy on its own supply,
* its wells on the junction capacitance of the drawn wells, gives the drive's current awake and asleep.
vcopy vcopy 0 {vdd}
vcopyen copyen 0 {copyon*vdd}
xcopy copynw copypw copyen vcopy 0 tileclock_bias
ccopynw copynw 0 60f
ccopypw copypw vcopy 95f

.control
* held: ring_en low, the dc state of sleep
op
let held_vnw = v(vsrc) - v(xring.vnw)
let held_vpw = v(xring.vpw)
let held_ring_ua = -1e6*i(vsource)
let copy_sleep_ua = -1e6*i(vcopy)
echo "vnw_bias_held_v = $&held_vnw"
echo "vpw_bias_held_v = $&held_vpw"
echo "ring_vdd_held_ua = $&held_ring_ua"
echo "drive_vdd_sleep_ua = $&copy_sleep_ua"
destroy all

* running: the balanced point with ring_en high
alterparam asleep = 0
alterparam copyon = 1
reset
op
let run_vnw = v(vsrc) - v(xring.vnw)
let run_vpw = v(xring.vpw)
let copy_ua = -1e6*i(vcopy)
echo "vnw_bias_v = $&run_vnw"
echo "vpw_bias_v = $&run_vpw"
echo "drive_vdd_ua = $&copy_ua"
destroy all

* wake from the held state: the largest bias either well reaches, how far it passes its final value,
* and when both wells are within 10 mV of their values at the end of the record
alterparam asleep = 1
alterparam wake = 1
alterparam copyon = 0
reset
save vsrc xring.vnw xring.vpw ring_en
tran 10p 100n 0 10p
let nw_bias = v(vsrc) - v(xring.vnw)
let pw_bias = v(xring.vpw)
meas tran nw_peak max nw_bias from=5n to=100n
meas tran pw_peak max pw_bias from=5n to=100n
meas tran nw_final avg nw_bias from=90n to=100n
meas tran pw_final avg pw_bias from=90n to=100n
meas tran enabled when v(ring_en)=0.9 rise=1
let nw_over_mv = 1000*(nw_peak - nw_final)
let pw_over_mv = 1000*(pw_peak - pw_final)
echo "vnw_bias_wake_max_v = $&nw_peak"
echo "vpw_bias_wake_max_v = $&pw_peak"
echo "vnw_wake_overshoot_mv = $&nw_over_mv"
echo "vpw_wake_overshoot_mv = $&pw_over_mv"
let nw_error = abs(nw_bias - nw_final)
let pw_error = abs(pw_bias - pw_final)
let error = (nw_error + pw_error + abs(nw_error - pw_error))/2
meas tran wells_in when error=0.01 fall=LAST
let wells_wake_ns = 1e9*(wells_in - enabled)
echo "wells_wake_ns = $&wells_wake_ns"
* the larger of the two, for the rows wells_bias and bias_mismatch_ss_cold
let bias_max = (nw_peak + pw_peak + abs(nw_peak - pw_peak))/2
echo "bias_wake_max_v = $&bias_max"
* the analysis time, for the CPU table of make check
rusage time
.endc
.end
