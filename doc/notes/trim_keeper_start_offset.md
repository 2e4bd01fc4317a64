# Ring benches start every trim plate off vss

## 1. Failure

With the plate keepers in frisk_trim, a scratch transient at ff_hot, code 63 and 2.5 kOhm from the benches' usual start drifted 11.7 ps/us in the 20 cycles after 1.5 us. The MSB plate of stage 1 started at a mean of 0.18 V and was still at 0.04 V after 3.5 us.

## 2. Cause

The benches start the ring with the sense nodes at 0.75 and 1.05 V, so the operating point holds every stage near a peak of its swing while the plates sit at vss. Once the ring runs, each plate's mean is off vss by that node's distance from its running mean, 0.12 to 0.18 V in either sign. A keeper restores a plate below vss quickly, because its current grows exponentially there, but a plate above vss only at its saturation current, about 0.8 nA a unit at tt (some 20 to 40 mV/us).

## 3. Fix

Open, in the benches. The same transient started from 0.89 and 0.91 V built up to the full swing within 0.5 us, the plates started within 25 mV of vss, and the period read over the same 20 cycles had halves 0.69 ps apart, with its 0.5 us means flat within 0.8 ps from 1.5 to 3.5 us.
