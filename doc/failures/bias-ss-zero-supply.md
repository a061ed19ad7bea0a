# The well bias cannot be simulated from 0 V at the ss corners

## Failure

Bench macro powers the macro up from a discharged chip (every node at 0 V, tran with uic). At ss_cold and ss_hot ngspice stopped at once with "Timestep too small; initial timepoint". The ring core alone, with VDD ramping from 0 V and every other pin at 0 V, stopped the same way at ss_cold. Operating points at 0.3 and 0.6 V converged only after gmin stepping, and the transients from them stopped within 4 ns. From 0.9 V the run went through, but the operating point there is the ring's balanced point with clk_int high and the gate latch at 0.

## Cause

The kit's nfet_01v8 with W 0.42 um and L 20 um has no solution at the ss corner for a drain-source voltage below about 50 mV. An operating point of the single device failed at Vds of 0, 1, 5 and 10 mV for Vgs of 0, 0.3, 0.8 and 1.6 V, and converged at 50 mV. L 19.9 um failed the same way. W 0.5 um with L 20 um, W 1 um with L 20 um, and W 0.42 um with L 15, 10, 8, 4.5, 4, 1 and 0.25 um all converged at 0 V, as did every pfet_01v8 size of the core. The device that fails is the replica's long nfet in tileclock_bias (xsense, diode-connected between repa and repb), which sits at Vds = 0 whenever VDD is 0.

## Fix

xsense is now W 0.5 um at L 20 um, and the p-well mirror 1.7 um, which puts the loop back near its former balance (ss-cold-band-coverage.md). The operating point from 0 V converges at ss_cold and ss_hot in bench startup, which ramps VDD, VC and the band pins from 0 V. On the extraction of 13:36 UTC bench macro then powered up from 0 V at both ss corners. At ss_cold the ring ran with EN low until 25.9 ns and passed one CLK pulse of 6.2 ns, at ss_hot until 21.3 ns with one pulse of 2.5 ns, and neither run had a runt.

## Runs

Single-device operating points in ngspice with the ss_cold models that signoff sim writes (header.spice of build/seqruns/exp/p_ssc_a/spec/power_try/ss_cold). The ring core alone and the whole-macro power-up deck at ss_cold and ss_hot through signoff sim (build/seqruns/exp/p_all, p_ssc_03, p_ssc_06, p_ssc_09, p_ssc_12), and the same deck with xsense at W 0.5 um run directly in ngspice (build/seqruns/exp/direct_ss_cold). Bench macro at ss_cold before the change (build/seqruns/macro_ssc1) and at ss_cold and ss_hot after it (build/seqruns/macro_ss2). Bench startup at ss_cold and ss_hot before the change (build/core/start_1, build/core/startup) and after it (build/core/startup_ss).
