cell operating point at balance

vsupply vdd 0 {vdd}
vcontrol vc 0 0.8

* inputs tied to the opposite outputs, so the cell rests at its balanced point
xcell outn outp outn outp outp outn vc foot vdd 0 tileclock_cell
xfooter foot vdd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire outp 0 2f
cwire2 outn 0 2f

.control
op
let vcm = (v(outp) + v(outn))/2
let vfoot = v(foot)
let main_vgs = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vgs]
let main_vds = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vds]
let main_vth = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vth]
let main_vdsat = @m.xcell.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let main_ua = 1e6*@m.xcell.xm2.msky130_fd_pr__nfet_01v8[id]
let load_vsg = -@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vgs]
let load_vth = -@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vth]
let load_vdsat = -@m.xcell.xm9.msky130_fd_pr__pfet_01v8[vdsat]
let load_ua = -1e6*@m.xcell.xm9.msky130_fd_pr__pfet_01v8[id]
let main_overdrive = main_vgs - main_vth
let load_overdrive = load_vsg - load_vth
let cell_ua = -1e6*i(vsupply)
print vcm vfoot main_vgs main_vds main_vth main_vdsat main_overdrive main_ua
print load_vsg load_vth load_vdsat load_overdrive load_ua cell_ua
.endc
.end
