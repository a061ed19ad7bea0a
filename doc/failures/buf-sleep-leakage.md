# CLK buffer leaks 4 uA in sleep at ff_hot

## Failure

The first tileclock_buf (four standard-vt inverters, final stage 20 um PMOS and 8 um NMOS) drew 4.05 uA from VDD at ff, 1.98 V and 125 C with its input held low by the clock gate. The sleep budget for the buffer is 0.5 uA, and the analog limit for the whole macro is 2 uA. The same buffer was also 101 ps slower on the rising CLK edge than on the falling one at ss, 1.62 V and -40 C, against a skew budget of 30 ps.

## Cause

With the input low, the second and the final PMOS are off with the full supply across them. A standard-vt pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um of width at ff_hot, so 23 um of off PMOS gives 4 uA. The rising-edge skew came from a final stage with a fanout near 12 and a p/n ratio of 2.5, which is too little PMOS at the slow, cold corner.

## Fix

The two PMOS devices that are off in sleep (stage 2 and the final stage) are pfet_01v8_hvt, the PMOS of the kit's standard cells. The buffer then leaks 8 nA at ff_hot. The hvt final PMOS is widened to 52 um against a 10 um NMOS, and the third stage to 14/4 um, to hold rise and fall together. The hvt and standard-vt devices track differently over the corners, so the buffer's skew still moves by about 50 ps from ss_cold (+11 ps) to ff_hot (-39 ps).

## Runs

benches/buf.sp and benches/d2s.sp, signoff sim at tt, ss_cold and ff_hot.
