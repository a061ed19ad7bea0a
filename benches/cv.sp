varactor c-v at the cell output common mode

.param vcset=0.8 vnodeset=0.9

* cell at balance, for the common mode of this corner
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
venable ensrc 0 {vdd}
renable ensrc en 1k
vbias vbsrc 0 0.8
rbias vbsrc vcbias 10k
xcell outn outp outn outp outp outn vcbias foot vdd 0 tileclock_cell
xfooter foot en 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwoutp outp 0 2f
cwoutn outn 0 2f

* one varactor, gate on vc, source, drain and well on the held node
vgate vg 0 dc {vcset} ac 1
vnode node 0 {vnodeset}
xvar node vg node node sky130_fd_pr__pfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58

* same area at half the length
vgateshort vgs 0 dc {vcset} ac 1
xvarshort node vgs node node sky130_fd_pr__pfet_01v8 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58

* bottom-plate holder, 50 mV across
vholder hd 0 {vdd - 0.05}
xholder hd 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save vgate#branch vgateshort#branch vholder#branch outp outn
op
let vcm = (v(outp) + v(outn))/2
let holder_kohm = 0.05/abs(vholder#branch)/1000
echo vcm = $&vcm
echo holder_kohm = $&holder_kohm
alterparam vnodeset = $&vcm
foreach tag 02 03 04 05 06 07 08 09 10 11 12 13 14
  let vcnum = $tag/10
  alterparam vcset = $&vcnum
  reset
  ac lin 1 10meg 10meg
  let cvar = -1e15*imag(vgate#branch)/(2*pi*10e6)
  let cshort = -1e15*imag(vgateshort#branch)/(2*pi*10e6)
  set suffix = _vc$tag
  echo cv$suffix = $&cvar
  echo cvshort$suffix = $&cshort
  destroy ac1
end
.endc
.end
