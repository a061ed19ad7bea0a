tileclock_seq gate netlist, wake count and EN-fall cases

.include build/seq/tileclock_seq.spice

.param period=3.90625n
.param tr=100p

* wakes between clk edges, then EN falls in a high phase, in a low phase,
* and 0.3, 0.2 and 0.1 ns ahead of a clk rise (inverter delays included)
.param en_rise_a={1n+1.5*period}
.param en_fall_a={1n+25*period+0.25*period}
.param en_rise_b={1n+28*period+0.3n}
.param en_fall_b={1n+52*period+0.75*period}
.param en_rise_c={1n+55*period+0.3n}
.param en_fall_c={1n+79*period-0.32n}
.param en_rise_d={1n+82*period+0.3n}
.param en_fall_d={1n+106*period-0.22n}
.param en_rise_e={1n+109*period+0.3n}
.param en_fall_e={1n+133*period-0.12n}

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* clk through a kit inverter
vclock clock_in 0 pulse({vdd} 0 1n {tr} {tr} {period/2-tr} {period})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* en through a kit inverter, source is active low
venable enable_in 0 pwl(0 {vdd} {en_rise_a} {vdd} {en_rise_a+tr} 0
+ {en_fall_a} 0 {en_fall_a+tr} {vdd} {en_rise_b} {vdd} {en_rise_b+tr} 0
+ {en_fall_b} 0 {en_fall_b+tr} {vdd} {en_rise_c} {vdd} {en_rise_c+tr} 0
+ {en_fall_c} 0 {en_fall_c+tr} {vdd} {en_rise_d} {vdd} {en_rise_d+tr} 0
+ {en_fall_d} 0 {en_fall_d+tr} {vdd} {en_rise_e} {vdd} {en_rise_e+tr} 0
+ {en_fall_e} 0 {en_fall_e+tr} {vdd})
xenable enable_in vss vss vdd vdd en sky130_fd_sc_hd__inv_1

xseq clk en ring_en clk_gated ready vdd vss tileclock_seq

* loads and wires
cring ring_en vss 20f
cgated clk_gated vss 20f
cready ready vss 20f
cclockin clock_in vss 2f
cenablein enable_in vss 2f

.control
save v(supply) v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.mirror_q) v(xseq.gate_enable)
* stop at 1 ns plus 138 periods
tran 10p 540.0625n
wrdata seq_wave.txt v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.mirror_q) v(xseq.gate_enable)

meas tran vdd_value find v(supply) at=1n
let threshold = vdd_value/2
let period_value = 3.90625e-9

* gated pulses, counted on samples
let gated = v(clk_gated)
let samples = length(gated)
let high = gated gt threshold
let bump_level = gated gt 0.1*vdd_value
let steps = high[1,samples-1] - high[0,samples-2]
let bump_steps = bump_level[1,samples-1] - bump_level[0,samples-2]
let rises = mean(steps gt 0)*(samples-1)
let falls = mean(steps lt 0)*(samples-1)
let bump_rises = mean(bump_steps gt 0)*(samples-1)
let bumps = bump_rises - rises
let pulses = rises
if falls lt rises
  let pulses = falls
end

* clk high phase
meas tran clk_rise when v(clk)=threshold rise=10
meas tran clk_fall when v(clk)=threshold fall=1 from=$&clk_rise
let clk_high_ns = (clk_fall - clk_rise)*1e9

* each gated pulse, whole if as wide as the clk high phase within 10%
let whole = 0
let runts = 0
let index = 1
while index le pulses
  meas tran pulse_rise when v(clk_gated)=threshold rise=$&index
  meas tran pulse_fall when v(clk_gated)=threshold fall=$&index
  meas tran pulse_peak max v(clk_gated) from=$&pulse_rise to=$&pulse_fall
  let width_ns = (pulse_fall - pulse_rise)*1e9
  let start_ns = pulse_rise*1e9
  if width_ns ge 0.9*clk_high_ns and pulse_peak ge 0.9*vdd_value
    let whole = whole + 1
    echo pulse $&index start $&start_ns ns width $&width_ns ns peak $&pulse_peak V whole
  else
    let runts = runts + 1
    echo pulse $&index start $&start_ns ns width $&width_ns ns peak $&pulse_peak V RUNT
  end
  let index = index + 1
end

* wake to ready, for each wake
meas tran en_rise_a when v(en)=threshold rise=1
meas tran ready_a when v(ready)=threshold rise=1
meas tran en_rise_b when v(en)=threshold rise=2
meas tran ready_b when v(ready)=threshold rise=2
meas tran en_rise_c when v(en)=threshold rise=3
meas tran ready_c when v(ready)=threshold rise=3
meas tran en_rise_d when v(en)=threshold rise=4
meas tran ready_d when v(ready)=threshold rise=4
meas tran en_rise_e when v(en)=threshold rise=5
meas tran ready_e when v(ready)=threshold rise=5
let ready_ns = (ready_a - en_rise_a)*1e9
let ready_b_ns = (ready_b - en_rise_b)*1e9
let ready_c_ns = (ready_c - en_rise_c)*1e9
let ready_d_ns = (ready_d - en_rise_d)*1e9
let ready_e_ns = (ready_e - en_rise_e)*1e9
let ready_cycles = (ready_a - en_rise_a)/period_value

* EN fall cases
let cases = 5
let clk_level = vector(cases)
let clk_lead_ns = vector(cases)
let ready_clear_ns = vector(cases)
let ring_en_fall_ns = vector(cases)
let ring_en_after_clk_ns = vector(cases)
let ring_en_after_gate_ns = vector(cases)
let case = 0
while case lt cases
  let count = case + 1
  meas tran en_fall when v(en)=threshold fall=$&count
  meas tran clk_at_fall find v(clk) at=$&en_fall
  meas tran next_clk_rise when v(clk)=threshold rise=1 from=$&en_fall
  meas tran ready_fall when v(ready)=threshold fall=1 from=$&en_fall
  meas tran ring_en_fall when v(ring_en)=threshold fall=1 from=$&en_fall
  meas tran clk_fall_before when v(clk)=threshold fall=last to=$&ring_en_fall
  meas tran gated_fall when v(clk_gated)=threshold fall=last to=$&ring_en_fall
  let clk_level[case] = clk_at_fall gt threshold
  let clk_lead_ns[case] = (next_clk_rise - en_fall)*1e9
  let ready_clear_ns[case] = (ready_fall - en_fall)*1e9
  let ring_en_fall_ns[case] = (ring_en_fall - en_fall)*1e9
  let ring_en_after_clk_ns[case] = (ring_en_fall - clk_fall_before)*1e9
  let ring_en_after_gate_ns[case] = (ring_en_fall - gated_fall)*1e9
  let case = case + 1
end

* case order: high phase, low phase, 0.3, 0.2 and 0.1 ns before a clk rise
echo fall_high_clk_level = $&clk_level[0]
echo fall_high_ready_clear_ns = $&ready_clear_ns[0]
echo fall_high_ring_en_fall_ns = $&ring_en_fall_ns[0]
echo fall_high_ring_en_after_clk_ns = $&ring_en_after_clk_ns[0]
echo fall_high_ring_en_after_gate_ns = $&ring_en_after_gate_ns[0]
echo fall_low_clk_level = $&clk_level[1]
echo fall_low_ready_clear_ns = $&ready_clear_ns[1]
echo fall_low_ring_en_fall_ns = $&ring_en_fall_ns[1]
echo fall_low_ring_en_after_clk_ns = $&ring_en_after_clk_ns[1]
echo fall_lead3_clk_lead_ns = $&clk_lead_ns[2]
echo fall_lead3_ring_en_fall_ns = $&ring_en_fall_ns[2]
echo fall_lead3_ring_en_after_clk_ns = $&ring_en_after_clk_ns[2]
echo fall_lead2_clk_lead_ns = $&clk_lead_ns[3]
echo fall_lead2_ring_en_fall_ns = $&ring_en_fall_ns[3]
echo fall_lead2_ring_en_after_clk_ns = $&ring_en_after_clk_ns[3]
echo fall_lead1_clk_lead_ns = $&clk_lead_ns[4]
echo fall_lead1_ring_en_fall_ns = $&ring_en_fall_ns[4]
echo fall_lead1_ring_en_after_clk_ns = $&ring_en_after_clk_ns[4]

echo clk_high_ns = $&clk_high_ns
echo ready_ns = $&ready_ns
echo ready_cycles = $&ready_cycles
echo ready_b_ns = $&ready_b_ns
echo ready_c_ns = $&ready_c_ns
echo ready_d_ns = $&ready_d_ns
echo ready_e_ns = $&ready_e_ns
echo gated_pulses = $&pulses
echo whole_pulses = $&whole
echo runt_pulses = $&runts
echo bumps = $&bumps
.endc

.end
