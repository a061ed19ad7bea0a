tileclock phase noise at 1 MHz from .noise of one cell at mid-swing

.param vcset=0.8 bit0=0 bit1=0
.include ip/tileclock_ring.spice
.include ip/tileclock_bias.spice
.include ip/tileclock_band.spice

* supplies and pins
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vcontrol vc_source 0 {vcset}
rcontrol vc_source vc 10k
vband0 band0_source 0 {bit0*vdd}
rband0 band0_source band0 1k
vband1 band1_source 0 {bit1*vdd}
rband1 band1_source band1 1k

* wells from a copy of the ring's generator
xbias vnw vpw vdd vdd 0 tileclock_bias

* balanced replica for the mid-swing voltage; a third of the ring footer
xreplica repn repp repp repn repp repn vc repfoot vnw vpw vdd 0 tileclock_cell
xrepfooter repfoot vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cell under test with its ring loads: next stage, the stage that takes it as auxiliary input, a band bank, the d2s copy
vinp inp 0 dc 1.0 ac 1
vinn inn 0 dc 1.0
vauxp auxp 0 dc 1.0
vauxn auxn 0 dc 1.0
xcell inp inn auxp auxn outp outn vc foot vnw vpw vdd 0 tileclock_cell
xnext outp outn auxp auxn nextp nextn vc foot vnw vpw vdd 0 tileclock_cell
xafter inp inn outp outn afterp aftern vc foot vnw vpw vdd 0 tileclock_cell
xband outp outn band0 band1 vdd 0 tileclock_band
xdummyn1 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyn2 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfooter foot vdd 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwoutp outp 0 4f
cwoutn outn 0 4f

* the running ring, for its frequency and crossing slope
venable enable 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xenable enable 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
xring vc band0 band1 ring_en s3p s3n vdd 0 tileclock_ring
xd2s s3p s3n ring_en clk vdd 0 tileclock_d2s
xload clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2

.control
op
let vmid = (v(repp) + v(repn)) / 2
let vmid_error = v(repp) - v(repn)
alter vinp dc = $&vmid
alter vinn dc = $&vmid
alter vauxp dc = $&vmid
alter vauxn dc = $&vmid
echo "vmid_v = $&vmid"
echo "vmid_split_v = $&vmid_error"
op
let vout_split = v(outp) - v(outn)
print vout_split

* output noise integrated over the cell's whole band, in volts rms (sqrnoise unset)
noise v(outp,outn) vinp dec 20 10k 100g
let vnoise_mv = 1e3 * onoise_total
echo "vnoise_mv = $&vnoise_mv"
set vnoise = "$&onoise_total"

save s3p s3n
tran 5p 80n 0 5p
let vd = v(s3p) - v(s3n)
meas tran tfirst when vd=0 rise=1 td=50n
meas tran tlast when vd=0 rise=6 td=50n
let dvd = deriv(vd)
meas tran slope_rise find dvd when vd=0 rise=3 td=50n
meas tran slope_fall find dvd when vd=0 fall=3 td=50n
let f0 = 5 / (tlast - tfirst)
let slope = (abs(slope_rise) + abs(slope_fall)) / 2
let sigma_ps = 1e12 * $vnoise / slope

* six transitions a period, offset 1 MHz: L = 10 log10(6 sigma^2 f0^3 / df^2)
let sigma = sigma_ps * 1e-12
let pn = 10 * log10(6 * sigma * sigma * f0 * f0 * f0 / 1e12)
let f0_mhz = f0 / 1e6
let slope_v_per_ns = slope / 1e9
echo "f0_mhz = $&f0_mhz"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "sigma_ps = $&sigma_ps"
echo "pn_1mhz_dbc = $&pn"
rusage time
.endc
.end
