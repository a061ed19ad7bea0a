tileclock ring start-up from a supply ramp with device noise alone

* the slowest setting: band 3, VC 1.4 V
.param vcset=1.4 bit0=1 bit1=1
.param noise_step=10p noise_sigma=0
.include ip/tileclock_ring.spice
.include ip/tileclock_bias.spice
.include ip/tileclock_band.spice

* cell at mid-swing on its own supply, for the noise current
vtest vtest 0 {vdd}
vcontrol vc_source 0 {vcset}
rcontrol vc_source vc 10k
vtestb0 testb0 0 {bit0*vdd}
vtestb1 testb1 0 {bit1*vdd}
xbias vnw vpw vtest vtest 0 tileclock_bias
xreplica repn repp repp repn repp repn vc repfoot vnw vpw vtest 0 tileclock_cell
xrepfooter repfoot vtest 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
vinp inp 0 dc 1.0
vinn inn 0 dc 1.0
vauxp auxp 0 dc 1.0
vauxn auxn 0 dc 1.0
iinject outp outn dc 0 ac 1
xcell inp inn auxp auxn outp outn vc foot vnw vpw vtest 0 tileclock_cell
xnext outp outn auxp auxn nextp nextn vc foot vnw vpw vtest 0 tileclock_cell
xafter inp inn outp outn afterp aftern vc foot vnw vpw vtest 0 tileclock_cell
xband outp outn testb0 testb1 vtest 0 tileclock_band
xfooter foot vtest 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ring on a ramped supply, released from the start
vsupply vsupply 0 pwl(0 0 1n 0 21n {vdd})
rsupply vsupply vdd 1
* VC and the band pins ramp with the supply, as at power-up
vring_vc ring_vc_source 0 pwl(0 0 1n 0 21n {vcset})
rring_vc ring_vc_source ring_vc 10k
vband0 band0_source 0 pwl(0 0 1n 0 21n {bit0*vdd})
rband0 band0_source band0 1k
vband1 band1_source 0 pwl(0 0 1n 0 21n {bit1*vdd})
rband1 band1_source band1 1k
xenable vdd 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
xring ring_vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring
xd2s s3p s3n ring_en clk vdd 0 tileclock_d2s
xload clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2

* a second ring held on its own ramped supply, as after power-up with EN low, for the well settling
vheld vheld_source 0 pwl(0 0 1n 0 21n {vdd})
rheld vheld_source vdd_held 1
xheldenable 0 0 0 vdd_held vdd_held held_en sky130_fd_sc_hd__buf_2
xheld ring_vc band0 band1 held_en held3p held3n vdd_held 0 tileclock_ring

* the noise of all three stages, lumped on stage 3 (variance times 3)
inoise s3p s3n dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)


.control
op
let vmid = (v(repp) + v(repn)) / 2
alter vinp dc = $&vmid
alter vinn dc = $&vmid
alter vauxp dc = $&vmid
alter vauxn dc = $&vmid

* output-referred differential noise current of one cell, white part
noise v(outp,outn) iinject dec 10 10meg 1g
setplot previous
let density = inoise_spectrum[10]
let frequency_point = frequency[10]
let sigma = sqrt(3) * density / sqrt(2 * 10e-12)
let sigma_ua = 1e6 * sigma
let density_pa = 1e12 * density
echo "noise_density_pa = $&density_pa"
echo "noise_sigma_ua = $&sigma_ua"
alterparam noise_sigma = $&sigma
reset

save vdd s3p s3n xring.vnw xring.vpw
tran 10p 300n 0 10p
let vd = v(s3p) - v(s3n)
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let vdd_level = 0.9 * vdd_final
meas tran vdd_good when v(vdd)=vdd_level rise=1
meas tran swing max vd from=270n to=300n

* a ring that never reaches a real swing reports the whole record, which fails the row
if swing > 0.4
  let full = 0.9 * swing
  meas tran full_swing when vd=full rise=1
  let start_ns = 1e9 * (full_swing - vdd_good)
else
  echo "no differential swing above 0.4 V by 300 ns: start_ns is the record length after VDD is good"
  let start_ns = 1e9 * (300e-9 - vdd_good)
end
echo "start_ns = $&start_ns"
let vnw_bias_start = vdd_final - v(xring.vnw)[length(v(xring.vnw)) - 1]
let vpw_bias_start = v(xring.vpw)[length(v(xring.vpw)) - 1]
echo "vnw_bias_300ns_v = $&vnw_bias_start"
echo "vpw_bias_300ns_v = $&vpw_bias_start"
destroy all

* well settling: the released ring is left unpowered and the noise off, the held one runs for 60 us
alterparam noise_sigma = 0
alterparam noise_step = 1u
reset
alter vsupply pwl = [ 0 0 1 0 ]
save vdd_held xheld.vnw xheld.vpw
tran 10n 60u 0 10n
let nw_bias = v(vdd_held) - v(xheld.vnw)
let pw_bias = v(xheld.vpw)
let last = length(nw_bias) - 1
let nw_error = abs(nw_bias - nw_bias[last])
let pw_error = abs(pw_bias - pw_bias[last])
let held_final = v(vdd_held)[last]
let held_good = 0.9 * held_final
meas tran held_vdd_good when v(vdd_held)=held_good rise=1
meas tran nw_peak max nw_bias
meas tran pw_peak max pw_bias
let nw_final = nw_bias[last]
let pw_final = pw_bias[last]
echo "vnw_bias_final_v = $&nw_final"
echo "vpw_bias_final_v = $&pw_final"
echo "vnw_bias_peak_v = $&nw_peak"
echo "vpw_bias_peak_v = $&pw_peak"

* the wells are settled after the last time either is more than 10 mV off its final value
let error = (nw_error + pw_error + abs(nw_error - pw_error)) / 2
meas tran wells_in when error=0.01 fall=last
let settle_time = wells_in
if settle_time > 50e-6
  echo "the wells are still moving by more than 10 mV after 50 us: the record is too short"
  let settle_time = 60e-6
end
let wells_settle_us = 1e6 * (settle_time - held_vdd_good)
echo "wells_settle_us = $&wells_settle_us"
rusage time
.endc
.end
