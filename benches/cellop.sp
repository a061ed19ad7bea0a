cell operating point at balance

.param vcset=0.8

* supplies and pins
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
vcontrol vcsrc 0 {vcset}
rcontrol vcsrc vc 10k
venable ensrc 0 {vdd}
renable ensrc en 1k

* wells from the generator of the ring
xbias vnw vpw vdd vdd 0 tileclock_bias

* inputs tied to the opposite outputs, so the cell rests at its balanced point
xcell outn outp outn outp outp outn vc foot vnw vpw vdd 0 tileclock_cell

* one third of the ring footer
xfooter foot en 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwoutp outp 0 2f
cwoutn outn 0 2f
cwen en 0 1f

.control
op
let vcm = (v(outp) + v(outn))/2
let vfoot = v(foot)
let main_vgs = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vgs]
let main_vds = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vds]
let main_vth = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vth]
let main_vdsat = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let main_ua = 1e6*@m.xcell.xm2.msky130_fd_pr__nfet_01v8[id]
let main_overdrive = main_vgs - main_vth
let load_vsg = abs(@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vgs])
let load_vth = abs(@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vth])
let load_vdsat = abs(@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vdsat])
let load_ua = 1e6*abs(@m.xcell.xm9.msky130_fd_pr__pfet_01v8[id])
let load_overdrive = load_vsg - load_vth
let aux_ua = 1e6*abs(@m.xcell.xm10.msky130_fd_pr__pfet_01v8[id])
let cross_ua = 1e6*abs(@m.xcell.xm8.msky130_fd_pr__pfet_01v8[id])
let headroom = vdd - load_vth - main_vth
let cell_ua = -1e6*i(vsupply)
let vnw_bias = vdd - v(vnw)
let vpw_bias = v(vpw)
let repa = v(xbias.repa)
let repb = v(xbias.repb)
let level = v(xbias.level)
let pwset = v(xbias.pwset)
let pwd = v(xbias.pwd)
let fold = v(xbias.fold)
print vcm vfoot main_vgs main_vds main_vth main_vdsat main_overdrive main_ua
print load_vsg load_vth load_vdsat load_overdrive load_ua aux_ua cross_ua headroom cell_ua
print vnw_bias vpw_bias repa repb level pwset pwd fold
.endc
.end
