tileclock_seq gate netlist, wake count and EN-fall cases

.include build/seq/tileclock_seq.spice

.param period=3.90625n
.param tr=100p

* five wakes, each in the middle of a low phase to keep clear of the
* registers' reset removal window. EN then falls in a high phase, in a low
* phase, and 0.3, 0.2 and 0.1 ns ahead of a clk rise. clk crosses mid-rail
* about 0.13 ns after its source edge starts (tt), so the lead cases add that.
.param clk_delay=0.13n
.param en_rise_a={1n+1.75*period}
.param en_fall_a={1n+25*period+0.25*period}
.param en_rise_b={1n+28.75*period}
.param en_fall_b={1n+52*period+0.75*period}
.param en_rise_c={1n+55.75*period}
.param en_fall_c={1n+79*period+clk_delay-0.3n}
.param en_rise_d={1n+82.75*period}
.param en_fall_d={1n+106*period+clk_delay-0.2n}
.param en_rise_e={1n+109.75*period}
.param en_fall_e={1n+133*period+clk_delay-0.1n}

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* clk through a kit inverter
vclock clock_in 0 pulse({vdd} 0 1n {tr} {tr} {period/2-tr} {period})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* en through 1 kOhm, edges centred on the times above
venable enable_in 0 pwl(0 0
+ {en_rise_a-tr/2} 0 {en_rise_a+tr/2} {vdd} {en_fall_a-tr/2} {vdd} {en_fall_a+tr/2} 0
+ {en_rise_b-tr/2} 0 {en_rise_b+tr/2} {vdd} {en_fall_b-tr/2} {vdd} {en_fall_b+tr/2} 0
+ {en_rise_c-tr/2} 0 {en_rise_c+tr/2} {vdd} {en_fall_c-tr/2} {vdd} {en_fall_c+tr/2} 0
+ {en_rise_d-tr/2} 0 {en_rise_d+tr/2} {vdd} {en_fall_d-tr/2} {vdd} {en_fall_d+tr/2} 0
+ {en_rise_e-tr/2} 0 {en_rise_e+tr/2} {vdd} {en_fall_e-tr/2} {vdd} {en_fall_e+tr/2} 0)
renable enable_in en 1k

xseq clk en ring_en clk_gated ready vdd vss tileclock_seq

* loads: clk_gated into a kit buffer, ring_en into the footer and d2s gates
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
* 1 ns plus 138 periods
tran 10p 540.0625n
wrdata seq_wave.txt v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.mirror_q) v(xseq.gate_enable)

meas tran vdd_value find v(supply) at=1n
let threshold = vdd_value/2
let period_value = 3.90625e-9

* threshold steps on samples, for counting edges in a window
let samples = length(time)
let clk_high = v(clk) gt threshold
let gated_high = v(clk_gated) gt threshold
let gated_bump = v(clk_gated) gt 0.1*vdd_value
let later = time[1,samples-1]
let clk_steps = clk_high[1,samples-1] - clk_high[0,samples-2]
let gated_steps = gated_high[1,samples-1] - gated_high[0,samples-2]
let bump_steps = gated_bump[1,samples-1] - gated_bump[0,samples-2]
let clk_rise_steps = clk_steps gt 0.5
let gated_rise_steps = gated_steps gt 0.5
let gated_fall_steps = gated_steps lt -0.5
let bump_rise_steps = bump_steps gt 0.5

* clk high phase
meas tran clk_rise when v(clk)=threshold rise=10
meas tran clk_fall when v(clk)=threshold fall=1 from=$&clk_rise
let clk_high_ns = (clk_fall - clk_rise)*1e9

* every gated pulse, whole if as wide as the clk high phase within 10%
let gated_rises = mean(gated_rise_steps)*(samples-1)
let gated_falls = mean(gated_fall_steps)*(samples-1)
let bumps = mean(bump_rise_steps)*(samples-1) - gated_rises
let pulses = gated_rises
if gated_falls lt gated_rises
  let pulses = gated_falls
end
let whole = 0
let runts = 0
let narrowest_ns = 1e3
let index = 1
while index lt pulses + 0.5
  meas tran pulse_rise when v(clk_gated)=threshold rise=$&index
  meas tran pulse_fall when v(clk_gated)=threshold fall=1 from=$&pulse_rise
  meas tran pulse_peak max v(clk_gated) from=$&pulse_rise to=$&pulse_fall
  let width_ns = (pulse_fall - pulse_rise)*1e9
  if width_ns lt narrowest_ns
    let narrowest_ns = width_ns
  end
  if width_ns ge 0.9*clk_high_ns and pulse_peak ge 0.9*vdd_value
    let whole = whole + 1
  else
    let runts = runts + 1
    let start_ns = pulse_rise*1e9
    echo runt at $&start_ns ns, width $&width_ns ns, peak $&pulse_peak V
  end
  let index = index + 1
end

* wakes: clk rises from EN up to READY and up to the first gated pulse
let wakes = 5
let ready_edges = vector(wakes)
let first_pulse_edges = vector(wakes)
let ready_ns = vector(wakes)
let ready_after_pulse_ns = vector(wakes)
let ring_en_awake_min = vector(wakes)
let wake = 0
while wake lt wakes
  let count = wake + 1
  meas tran en_up when v(en)=threshold rise=$&count
  meas tran en_down when v(en)=threshold fall=$&count
  meas tran ready_up when v(ready)=threshold rise=1 from=$&en_up
  meas tran first_pulse when v(clk_gated)=threshold rise=1 from=$&en_up
  let up_to_ready = (later gt en_up) * (later le ready_up)
  let up_to_pulse = (later gt en_up) * (later le first_pulse)
  let ready_edges[wake] = mean(clk_rise_steps * up_to_ready)*(samples-1)
  let first_pulse_edges[wake] = mean(clk_rise_steps * up_to_pulse)*(samples-1)
  let ready_ns[wake] = (ready_up - en_up)*1e9
  let ready_after_pulse_ns[wake] = (ready_up - first_pulse)*1e9
  let awake_from = en_up + 1.5e-9
  meas tran awake_min min v(ring_en) from=$&awake_from to=$&en_down
  let ring_en_awake_min[wake] = awake_min
  let wake = wake + 1
end

* EN falls: pulses after the fall, the last pulse, and ring_en against clk_gated
let cases = 5
let clk_level = vector(cases)
let clk_lead_ns = vector(cases)
let pulses_after = vector(cases)
let last_width_ns = vector(cases)
let last_peak = vector(cases)
let ready_clear_ns = vector(cases)
let ring_en_fall_ns = vector(cases)
let ring_en_after_gate_ns = vector(cases)
let ring_en_dip = vector(cases)
let ring_en_high = v(ring_en) gt threshold
let ring_steps = ring_en_high[1,samples-1] - ring_en_high[0,samples-2]
let ring_rise_steps = ring_steps gt 0.5
let sleep_clk_pulses = 0
let sleep_ring_en_pulses = 0
let sleep_gated_pulses = 0
let case = 0
while case lt cases
  let count = case + 1
  let next = case + 2
  meas tran en_fall when v(en)=threshold fall=$&count
  if count lt cases
    meas tran en_next when v(en)=threshold rise=$&next
  else
    let en_next = 540e-9
  end
  meas tran clk_at_fall find v(clk) at=$&en_fall
  meas tran next_clk_rise when v(clk)=threshold rise=1 from=$&en_fall
  meas tran ready_fall when v(ready)=threshold fall=1 from=$&en_fall
  meas tran ring_en_fall when v(ring_en)=threshold fall=1 from=$&en_fall
  let last_to = ring_en_fall + 0.5e-9
  meas tran last_rise when v(clk_gated)=threshold rise=last to=$&ring_en_fall
  meas tran last_fall when v(clk_gated)=threshold fall=last to=$&last_to
  meas tran peak max v(clk_gated) from=$&last_rise to=$&last_fall
  let dip_to = ring_en_fall - 0.2e-9
  if dip_to lt en_fall + 0.05e-9
    let dip_to = en_fall + 0.05e-9
  end
  meas tran dip min v(ring_en) from=$&en_fall to=$&dip_to
  let after_fall = (later gt en_fall) * (later lt en_next)
  let asleep = (later gt ring_en_fall) * (later lt en_next - 0.5e-9)
  let sleep_clk_pulses = sleep_clk_pulses + mean(clk_rise_steps * asleep)*(samples-1)
  let sleep_ring_en_pulses = sleep_ring_en_pulses + mean(ring_rise_steps * asleep)*(samples-1)
  let sleep_gated_pulses = sleep_gated_pulses + mean(gated_rise_steps * asleep)*(samples-1)
  let pulses_after[case] = mean(gated_rise_steps * after_fall)*(samples-1)
  let clk_level[case] = clk_at_fall gt threshold
  let clk_lead_ns[case] = (next_clk_rise - en_fall)*1e9
  let last_width_ns[case] = (last_fall - last_rise)*1e9
  let last_peak[case] = peak
  let ready_clear_ns[case] = (ready_fall - en_fall)*1e9
  let ring_en_fall_ns[case] = (ring_en_fall - en_fall)*1e9
  let ring_en_after_gate_ns[case] = (ring_en_fall - last_fall)*1e9
  let ring_en_dip[case] = dip
  let case = case + 1
end

* ring_en against clk in the sleep after the low-phase fall
meas tran en_down_b when v(en)=threshold fall=2
meas tran sleep_clk_rise when v(clk)=threshold rise=2 from=$&en_down_b
let sleep_from = sleep_clk_rise - 0.5e-9
meas tran sleep_ring_rise when v(ring_en)=threshold rise=1 from=$&sleep_from
meas tran sleep_clk_fall when v(clk)=threshold fall=1 from=$&sleep_clk_rise
let sleep_from = sleep_clk_fall - 0.5e-9
meas tran sleep_ring_fall when v(ring_en)=threshold fall=1 from=$&sleep_from
let sleep_ring_en_rise_ns = (sleep_ring_rise - sleep_clk_rise)*1e9
let sleep_ring_en_fall_ns = (sleep_ring_fall - sleep_clk_fall)*1e9

* ring_en from EN in the first wake, with clk low
meas tran en_up_a when v(en)=threshold rise=1
meas tran ring_en_up_a when v(ring_en)=threshold rise=1 from=$&en_up_a
let ring_en_wake_ns = (ring_en_up_a - en_up_a)*1e9

echo clk_high_ns = $&clk_high_ns
echo gated_pulses = $&pulses
echo whole_pulses = $&whole
echo runt_pulses = $&runts
echo bumps = $&bumps
echo narrowest_pulse_ns = $&narrowest_ns

let value = ready_edges[0]
echo ready_edges = $&value
let value = ready_edges[1]
echo ready_edges_b = $&value
let value = ready_edges[2]
echo ready_edges_c = $&value
let value = ready_edges[3]
echo ready_edges_d = $&value
let value = ready_edges[4]
echo ready_edges_e = $&value
let value = first_pulse_edges[0]
echo first_pulse_edges = $&value
let value = first_pulse_edges[1]
echo first_pulse_edges_b = $&value
let value = first_pulse_edges[2]
echo first_pulse_edges_c = $&value
let value = first_pulse_edges[3]
echo first_pulse_edges_d = $&value
let value = first_pulse_edges[4]
echo first_pulse_edges_e = $&value
let value = ready_ns[0]
echo ready_ns = $&value
let value = ready_after_pulse_ns[0]
echo ready_after_pulse_ns = $&value
let value = ring_en_awake_min[0]
echo ring_en_awake_min_v = $&value
let value = ring_en_awake_min[1]
echo ring_en_awake_min_b_v = $&value
let value = ring_en_awake_min[2]
echo ring_en_awake_min_c_v = $&value
let value = ring_en_awake_min[3]
echo ring_en_awake_min_d_v = $&value
let value = ring_en_awake_min[4]
echo ring_en_awake_min_e_v = $&value

echo ring_en_wake_ns = $&ring_en_wake_ns
echo sleep_clk_pulses = $&sleep_clk_pulses
echo sleep_ring_en_pulses = $&sleep_ring_en_pulses
echo sleep_gated_pulses = $&sleep_gated_pulses
echo sleep_ring_en_rise_ns = $&sleep_ring_en_rise_ns
echo sleep_ring_en_fall_ns = $&sleep_ring_en_fall_ns

* case order: high phase, low phase, 0.3, 0.2 and 0.1 ns before a clk rise
let value = clk_level[0]
echo fall_high_clk_level = $&value
let value = pulses_after[0]
echo fall_high_pulses_after = $&value
let value = last_width_ns[0]
echo fall_high_last_width_ns = $&value
let value = ready_clear_ns[0]
echo fall_high_ready_clear_ns = $&value
let value = ring_en_after_gate_ns[0]
echo fall_high_ring_en_after_gate_ns = $&value
let value = ring_en_dip[0]
echo fall_high_ring_en_dip_v = $&value
let value = clk_level[1]
echo fall_low_clk_level = $&value
let value = pulses_after[1]
echo fall_low_pulses_after = $&value
let value = ready_clear_ns[1]
echo fall_low_ready_clear_ns = $&value
let value = ring_en_fall_ns[1]
echo fall_low_ring_en_fall_ns = $&value
let value = clk_lead_ns[2]
echo fall_lead3_clk_lead_ns = $&value
let value = pulses_after[2]
echo fall_lead3_pulses_after = $&value
let value = last_width_ns[2]
echo fall_lead3_last_width_ns = $&value
let value = last_peak[2]
echo fall_lead3_last_peak_v = $&value
let value = ring_en_fall_ns[2]
echo fall_lead3_ring_en_fall_ns = $&value
let value = ring_en_after_gate_ns[2]
echo fall_lead3_ring_en_after_gate_ns = $&value
let value = ring_en_dip[2]
echo fall_lead3_ring_en_dip_v = $&value
let value = clk_lead_ns[3]
echo fall_lead2_clk_lead_ns = $&value
let value = pulses_after[3]
echo fall_lead2_pulses_after = $&value
let value = last_width_ns[3]
echo fall_lead2_last_width_ns = $&value
let value = ring_en_after_gate_ns[3]
echo fall_lead2_ring_en_after_gate_ns = $&value
let value = ring_en_dip[3]
echo fall_lead2_ring_en_dip_v = $&value
let value = clk_lead_ns[4]
echo fall_lead1_clk_lead_ns = $&value
let value = pulses_after[4]
echo fall_lead1_pulses_after = $&value
let value = last_width_ns[4]
echo fall_lead1_last_width_ns = $&value
let value = ring_en_after_gate_ns[4]
echo fall_lead1_ring_en_after_gate_ns = $&value
let value = ring_en_dip[4]
echo fall_lead1_ring_en_dip_v = $&value
.endc

.end
