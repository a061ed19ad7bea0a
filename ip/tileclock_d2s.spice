.subckt tileclock_d2s INP INN RING_EN OUT VDD VSS

* enable
* 1/0.42 um: static in use, parks OUT in a few hundred ps
xenp enable_b RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enable_b RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail
* The main tail is gated by the mirror node, which holds the current and the
* balanced output level against the input common mode. At ss, 1.62 V and -40 C
* that stack has no headroom, so a small tail gated by RING_EN keeps the pair alive.
* 2 um: about 50 uA per side at tt, common mode 1.0 V
xtail tail bias foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: switch, small drop at 120 uA
xsw foot RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.6 um: carries the ss_cold current
xstart tail RING_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* input pair
* 1 um: gm for 294 MHz at ss_cold, same load as the ring dummies
xn1 bias INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 amp INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load
* 2 um: mirror node near 0.9 V at tt, close to the first inverter threshold
xpl bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr amp bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep clamps
* Both mirror nodes go high, never low, because a low clamp would draw current
* through the input pair, whose gates stay at the held ring common mode.
* minimum: mirror off, amp and mid defined
xcb bias RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca amp RING_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stages
* 1.5/0.5 um: light load on amp, threshold near the balanced amp level
* l=0.18: off in sleep with amp clamped high
xi1p mid amp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi1n mid amp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The second stage is a NOR with enable_b, so OUT parks low. Its enable PMOS is
* off across the full supply in sleep, so it is at l=0.18, where a pfet_01v8
* leaks about a hundredth of its l=0.15 current at ff, 1.98 V and 125 C.
* 7.5 um at l=0.18 and 5 um in series: about 25 fF of sequencer clock pins on clk_int
xi2e stack enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58
xi2p OUT mid stack VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1 um: matches the series pull-up
xi2n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: park pull-down
xi2s OUT enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw1 enable_b VSS 1f
cw2 tail VSS 1.5f
cw3 foot VSS 1f
cw4 bias VSS 2f
cw5 amp VSS 1.5f
cw6 mid VSS 1f
cw7 stack VSS 1f
cw8 OUT VSS 2f
cw9 INP VSS 1f
cw10 INN VSS 1f
.ends
