tileclock_seq gate netlist, EN falling 0.29 to 0.21 ns ahead of a clk rise

.include build/seq/tileclock_seq.spice

.param period=3.90625n
.param tr=100p
.param clk_delay=0.13n

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vclock clock_in 0 pulse({vdd} 0 1n {tr} {tr} {period/2-tr} {period})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
venable enable_in 0 pwl(0 0
+ {1n+1*period+0.3n-tr/2} 0 {1n+1*period+0.3n+tr/2} {vdd} {1n+23*period+clk_delay-0.29n-tr/2} {vdd} {1n+23*period+clk_delay-0.29n+tr/2} 0
+ {1n+27*period+0.3n-tr/2} 0 {1n+27*period+0.3n+tr/2} {vdd} {1n+49*period+clk_delay-0.28n-tr/2} {vdd} {1n+49*period+clk_delay-0.28n+tr/2} 0
+ {1n+53*period+0.3n-tr/2} 0 {1n+53*period+0.3n+tr/2} {vdd} {1n+75*period+clk_delay-0.27n-tr/2} {vdd} {1n+75*period+clk_delay-0.27n+tr/2} 0
+ {1n+79*period+0.3n-tr/2} 0 {1n+79*period+0.3n+tr/2} {vdd} {1n+101*period+clk_delay-0.26n-tr/2} {vdd} {1n+101*period+clk_delay-0.26n+tr/2} 0
+ {1n+105*period+0.3n-tr/2} 0 {1n+105*period+0.3n+tr/2} {vdd} {1n+127*period+clk_delay-0.25n-tr/2} {vdd} {1n+127*period+clk_delay-0.25n+tr/2} 0
+ {1n+131*period+0.3n-tr/2} 0 {1n+131*period+0.3n+tr/2} {vdd} {1n+153*period+clk_delay-0.24n-tr/2} {vdd} {1n+153*period+clk_delay-0.24n+tr/2} 0
+ {1n+157*period+0.3n-tr/2} 0 {1n+157*period+0.3n+tr/2} {vdd} {1n+179*period+clk_delay-0.23n-tr/2} {vdd} {1n+179*period+clk_delay-0.23n+tr/2} 0
+ {1n+183*period+0.3n-tr/2} 0 {1n+183*period+0.3n+tr/2} {vdd} {1n+205*period+clk_delay-0.22n-tr/2} {vdd} {1n+205*period+clk_delay-0.22n+tr/2} 0
+ {1n+209*period+0.3n-tr/2} 0 {1n+209*period+0.3n+tr/2} {vdd} {1n+231*period+clk_delay-0.21n-tr/2} {vdd} {1n+231*period+clk_delay-0.21n+tr/2} 0)
renable enable_in en 1k
xseq clk en ring_en clk_gated ready vdd vss tileclock_seq
xload clk_gated vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_2
cready ready vss 50f
cring ring_en vss 20f
cbuffered clk_buffered vss 20f
cclockin clock_in vss 2f
cenablein enable_in vss 2f

.control
set wr_singlescale
set wr_vecnames
save v(supply) v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.mirror_q) v(xseq.gate_enable)
tran 10p 918.96875n
wrdata lead_wave.txt v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.mirror_q) v(xseq.gate_enable)
let threshold = 0.9
meas tran vdd_value find v(supply) at=1n
let threshold = vdd_value/2
let cases = 9
let case = 1
while case le cases
  meas tran en_fall when v(en)=threshold fall=$&case
  meas tran next_clk_rise when v(clk)=threshold rise=1 from=$&en_fall
  meas tran gate_fall when v(xseq.gate_enable)=threshold fall=1 from=$&en_fall
  meas tran ring_en_fall when v(ring_en)=threshold fall=1 from=$&en_fall
  let window_end = next_clk_rise + 2.5e-9
  meas tran gated_peak max v(clk_gated) from=$&en_fall to=$&window_end
  meas tran mirror_peak max v(xseq.mirror_q) from=$&next_clk_rise to=$&window_end
  let dip_to = ring_en_fall - 0.2e-9
  meas tran dip min v(ring_en) from=$&en_fall to=$&dip_to
  let lead = (next_clk_rise - en_fall)*1e9
  let gate_after_clk = (gate_fall - next_clk_rise)*1e9
  let ring_after_en = (ring_en_fall - en_fall)*1e9
  echo case $&case lead $&lead gate_fall_after_clk $&gate_after_clk gated_peak $&gated_peak mirror_peak $&mirror_peak ring_en_dip $&dip ring_en_fall_after_en $&ring_after_en
  let case = case + 1
end
.endc

.end
