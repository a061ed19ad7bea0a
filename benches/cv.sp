varactor c-v at the cell output common mode

.param vcset=0.8 vnodeset=0.9

* cell at balance, for the common mode of this corner
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
venable ensrc 0 {vdd}
renable ensrc en 1k
vbias vbsrc 0 0.8
rbias vbsrc vcbias 10k
xbias vnw vpw vdd vdd 0 tileclock_bias
xcell outn outp outn outp outp outn vcbias foot vnw vpw vdd 0 tileclock_cell
xfooter foot en 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwoutp outp 0 2f
cwoutn outn 0 2f

* cell varactor: gate on vc, well on the held node, source and drain on vss
vgate vg 0 dc {vcset} ac 1
vnode node 0 {vnodeset}
xvar 0 vg 0 node sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98

* same device with source and drain on the node
vgatenode vgn 0 dc {vcset} ac 1
xvarnode node vgn node node sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98

* bottom-plate holders, 50 mV across
vholder hd 0 {vdd - 0.05}
xholder hd 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vholderd hdd 0 {vdd - 0.05}
xholderd hdd 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save vgate#branch vgatenode#branch vholder#branch vholderd#branch outp outn
op
let vcm = (v(outp) + v(outn))/2
let holder_kohm = 0.05/abs(vholder#branch)/1000
let holder_double_kohm = 0.05/abs(vholderd#branch)/1000
echo vcm = $&vcm
echo holder_kohm = $&holder_kohm
echo holder_double_kohm = $&holder_double_kohm
alterparam vnodeset = $&vcm
let cmax = 0
foreach tag 02 03 04 05 06 07 08 09 10 11 12 13 14
  let vcnum = $tag/10
  alterparam vcset = $&vcnum
  reset
  ac lin 1 10meg 10meg
  let cvar = -1e15*imag(vgate#branch)/(2*pi*10e6)
  let cnode = -1e15*imag(vgatenode#branch)/(2*pi*10e6)
  set suffix = _vc$tag
  echo cv$suffix = $&cvar
  echo cvnode$suffix = $&cnode
  set cvlast = $&cvar
  destroy ac1
end

* six varactors and the vc wiring (8 fF in the ring, 1 fF in each cell) on the 10 kOhm source
let tau = 10e3*(6*$cvlast + 11)*1e-6
echo tau_vc_ns = $&tau
.endc
.end
