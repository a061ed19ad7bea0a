# A 1 pC pulse takes the n-well past 0.65 V at ss_cold

## Failure

With the n-well clamp of the well drive at 300 um and its sink at 1.5 / 4 um, bench inject at ss_cold gave an n-well forward bias of 0.657 V after 100 uA for 10 ns out of the well, against the limit of 0.65 V. The well ran at 0.618 V before the pulse and the sink carried 49 uA.

## Cause

The clamp is a diode with no loop, so a pulse moves it along its own curve: 100 uA on top of 49 uA raised the bias by 39 mV, while the running bias left 32 mV to the limit. A bypass capacitor does not help, because the clamp's time constant on its own gate and junction capacitance is a fraction of a nanosecond and the pulse lasts 10 ns.

## Fix

The sink is 1.5 / 3.2 um (61 uA at ss_cold, 35 uA at ss_hot, 67 uA at tt) and the clamp 600 um, so the bias at ss_cold is 0.602 V and the same pulse takes it to 0.636 V. The 16 mV given up at ss_cold costs about 1.0% of the top of band 0 there (n-well 1.9 MHz per 10 mV at 307 MHz, below). The current at tt is the largest part of the drive's 106 uA.

## Runs

`signoff sim signoff/tileclock.toml inject --corner ss_cold --schematic` with the clamp at 300 um (build/try/inj3) and at 600 um (build/try/final_inject_ss_cold). The frequency cost is from a copy of the extracted ring with both wells held by sources, band 0 at VC 0.2 V, ±20 mV on each well in turn (build/try/probe_ssc): 307.15 MHz at 0.618 / 0.578 V, 303.36 and 311.01 MHz with the n-well 20 mV lower and higher, 304.60 and 309.74 MHz with the p-well.
