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

* a drive held on its own ramped supply, as after power-up with EN low: its set loop runs in sleep and
* must have settled before the first wake
vheld vheld_source 0 pwl(0 0 1n 0 21n {vdd})
rheld vheld_source vdd_held 1
xheld heldnw heldpw 0 vdd_held 0 tileclock_bias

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
tran 10p 150n 0 10p
* the released ring's wells through the ramp
let nw_ramp = v(vdd) - v(xring.vnw)
meas tran nw_ramp_peak max nw_ramp
meas tran pw_ramp_peak max v(xring.vpw)
let ramp_max = (nw_ramp_peak + pw_ramp_peak + abs(nw_ramp_peak - pw_ramp_peak))/2
echo "bias_ramp_max_v = $&ramp_max"
let vd = v(s3p) - v(s3n)
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let vdd_level = 0.9 * vdd_final
meas tran vdd_good when v(vdd)=vdd_level rise=1
meas tran swing max vd from=120n to=150n

* a ring that never reaches a real swing reports the whole record, which fails the row
if swing > 0.4
  let full = 0.9 * swing
  meas tran full_swing when vd=full rise=1
  let start_ns = 1e9 * (full_swing - vdd_good)
else
  echo "no differential swing above 0.4 V by 150 ns: start_ns is the record length after VDD is good"
  let start_ns = 1e9 * (150e-9 - vdd_good)
end
echo "start_ns = $&start_ns"
let vnw_bias_start = vdd_final - v(xring.vnw)[length(v(xring.vnw)) - 1]
let vpw_bias_start = v(xring.vpw)[length(v(xring.vpw)) - 1]
echo "vnw_bias_150ns_v = $&vnw_bias_start"
echo "vpw_bias_150ns_v = $&vpw_bias_start"
* the analysis time of each run, for the CPU table of make check
rusage time
destroy all

* set loop settling: the released ring is left unpowered and the noise off, the held drive runs for 60 us
alterparam noise_sigma = 0
alterparam noise_step = 1u
reset
alter vsupply pwl = [ 0 0 1 0 ]
save vdd_held xheld.level xheld.pwset
tran 10n 60u 0 10n
let level = v(xheld.level)
let set_well = v(xheld.pwset)
let last = length(level) - 1
let level_error = abs(level - level[last])
let set_error = abs(set_well - set_well[last])
let held_final = v(vdd_held)[last]
let held_good = 0.9 * held_final
meas tran held_vdd_good when v(vdd_held)=held_good rise=1
meas tran set_peak max set_well
let set_final = set_well[last]
echo "set_well_final_v = $&set_final"
echo "set_well_peak_v = $&set_peak"

* settled after the last time either node is more than 10 mV off its final value
let error = (level_error + set_error + abs(level_error - set_error)) / 2
meas tran set_in when error=0.01 fall=last
let settle_time = set_in
if settle_time > 50e-6
  echo "the set loop still moves by more than 10 mV after 50 us: the record is too short"
  let settle_time = 60e-6
end
let set_settle_us = 1e6 * (settle_time - held_vdd_good)
echo "set_settle_us = $&set_settle_us"
rusage time
.endc
.end
