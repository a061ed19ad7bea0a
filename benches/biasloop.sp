tileclock well bias generator, loop gain of the p-well replica loop

.include ip/tileclock_bias.spice

* The loop closes through the sense input, which takes the p-well on the bodies of the replica and the
* mirror. A copy of the generator has that input fed from its own p-well through the injection source,
* and carries three cells at their balanced point and the drawn wells' junction capacitance.
vloop vloopsrc 0 {vdd}
rloop vloopsrc vloop 1
xbias lnw lpw lsense vloop 0 tileclock_bias
vinject lsense lpw dc 0 ac 1

* cells at balance
xcell1 l1n l1p l1n l1p l1p l1n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell2 l2n l2p l2n l2p l2p l2n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell3 l3n l3p l3n l3p l3p l3n lvc lfoot lnw lpw vloop 0 tileclock_cell
xfooter lfoot vloop 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
vvc lvcsrc 0 0.8
rvc lvcsrc lvc 10k

* drawn well junctions at their bias, as make pex prints them (p-well 95.4 fF, n-well 59.9 fF), and wiring
cpwjunction lpw vloop 95f
cnwjunction lnw 0 60f
cpwwire lpw 0 10f
cnwwire lnw 0 10f

.control
op
let bias_nw = v(vloop) - v(lnw)
let bias_pw = v(lpw)
echo "vnw_bias_v = $&bias_nw"
echo "vpw_bias_v = $&bias_pw"

ac dec 20 1 10g
let loopgain = -v(lpw)/v(lsense)
let gain_db = db(loopgain)
let phase_deg = 180*cph(loopgain)/pi
meas ac loop_dc_db find gain_db at=1
let loop_max_db = vecmax(gain_db)
echo "loop_dc_db = $&loop_dc_db"
echo "loop_max_db = $&loop_max_db"

* where the well rests on its clamp or on VSS the gain stays under 0 dB at every frequency, so the
* loop cannot encircle -1; the margin is then given as 180 degrees
if loop_max_db > 0
  meas ac loop_ugf when gain_db=0 fall=1
  meas ac loop_phase find phase_deg when gain_db=0 fall=1
  let pm = 180 + loop_phase
  let ugf_khz = loop_ugf/1e3
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm"
else
  echo "pm_deg = 180"
end
* the analysis time, for the CPU table of make check
rusage time
.endc
.end
