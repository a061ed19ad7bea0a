# Band 3 left the window at ff_hot once the extraction was corrected

## Failure

On the completed extraction that gives each device its own junctions and takes out the MIM plate terms, with the guard rings drawn, bench coverage at ff_hot chose band 3 from 217.35 to 324.4 MHz: a margin of 0.30% against the goal of 3%. The other corners kept 5.6 to 11.8%, and with the well drive drawn ff_hot stood at 0.86% (216.12 MHz).

## Cause

The corrected netlist no longer holds the 31.7 fF junction lump on s1n nor Magic's plate term on each band capacitor that is switched in, so every band runs 2 to 4% faster. At the fast corners band 3, which holds the window by its low end at VC 1.4 V, rose past 211.5 MHz, the frequency that 3% of margin allows.

## Fix

The band capacitors grow with the drive drawn: the unit from 5.85 to 6.1 um and the double from 8.27 to 8.63 um (twice the unit area). Bench coverage then gives:

| Corner | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) |
|---|---|---|---|---|
| tt | 1 | 177.34 | 319.85 | 8.79 |
| ss_cold | 0 | 152.14 | 309.76 | 5.36 |
| ss_hot | 0 | 149.21 | 318.12 | 8.20 |
| ff_cold | 3 | 201.08 | 306.90 | 4.39 |
| ff_hot | 3 | 208.65 | 306.96 | 4.29 |

A unit of 6.15 um, tried on the earlier extraction, took the top of band 3 at ff_cold under 302.8 MHz (2.09%), so the fast corners share what margin the band's ratio leaves. Over 20 fixed-seed mismatch samples at ss_cold every sample is covered, with a margin of 3.53 to 5.91%.

## Runs

`signoff sim signoff/tileclock_ring.toml coverage --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on each extraction, and with `--corner ss_cold --samples 20` on the last. The 6.05 and 6.15 um trials ran at ff_cold and ff_hot on scratch copies of the project with the band schematic and the completed netlist changed alike.
