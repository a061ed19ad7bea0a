# Common-mode oscillation of the ring at ss_cold

## Failure

At ss, 1.62 V and -40 C, band 0, VC 0.2 V, the ring did not run differentially. Both outputs of each stage moved together between 0.1 and 1.4 V with a period of 40 to 100 ns, and the differential crossings needed by the frequency measurement were missing or irregular. With a smaller cross-coupled pair (0.8 um against a 1.6 um diode load) the same happened at VC 1.4 V.

## Cause

The cell has no tail source, so every stage is also an inverting amplifier for the common mode, and three of them form a common-mode ring. Its gain per stage is the sum of the main and auxiliary transconductances over the sum of the diode and cross-coupled ones. In weak inversion at ss_cold, with the auxiliary pair carrying a share a of the load current, this is about (1 + a)/(1 - a), which reaches the 2 that a 3-stage ring needs at a = 1/3. The first sizes had a near 0.3, and a weak cross-coupled pair leaves the differential mode too little gain to win.

## Fix

The auxiliary pair is 0.57 um against 1.31 um of diode and 0.77 um of cross-coupled load (a near 0.21), and the cross-coupled pair is kept at about 0.6 of the diode load. Below 0.5 the ring at ss_cold fell into the common-mode mode again. The ring then runs differentially in every band at VC 0.2, 0.8 and 1.4 V at all five corners in benches/ring.sp.

## Runs

The scratch decks of build/ring1 (band 0 and band 3 at VC 0.2 and 1.4 V, 200 ns, waveforms of s1p, s1n, s3p and s3n) at ss_cold, and benches/ring.sp at every corner.
