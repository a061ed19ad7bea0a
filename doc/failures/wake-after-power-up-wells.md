# A wake soon after power-up runs fast while the wells settle

## Failure

Bench macro at tt, on the ring with its well bias, woke the macro 41 ns after the supply ramp began (20 ns after the ring had stopped its power-up cycle). CLK ran at 282.4 MHz after READY, 10% above the 256.1 MHz that the same band and VC gave from the held state, and clk_int took 64.7 ns to settle within 2% of its period, against 22.6 ns from the held state. READY came at 58.4 ns and no runt was seen.

## Cause

The well bypass capacitors are split between the rails, so a supply ramp puts a forward bias on each well at once. A ramp of the whole macro with EN low (tt, band 1, VC 0.8 V) left VDD minus VNW at 0.54 V and VPW at 0.54 V when VDD reached 1.8 V. The generator then pulls them back with about 100 nA into about 1.6 pF of bypass capacitance, so after 300 ns they were still at 0.46 and 0.42 V, while the settled bias with the ring running is 0.44 and 0.13 V (bench trim at tt). The extra p-well bias speeds the main pair, and the frequency falls as the well discharges during the wake.

## Status

Not fixed here, since it belongs to the well bias. The datasheet must state the time from VDD good to the first EN, and bench macro takes its frequency, settling and power from the wake out of the held state, with the wells at their operating point. The wake that follows the power-up gives READY and runts only.

## Runs

Bench macro at tt in signoff sim (power-up wake and held wake), and a 3 us power-up deck of the whole macro at tt with EN held low, both on the ring with its well bias as it stood during this work.
