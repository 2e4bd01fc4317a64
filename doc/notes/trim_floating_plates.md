# Ring period drifts at ff_hot for microseconds after the start

## 1. Failure

At ff_hot the half-window settling check failed on benches that were settled at tt and ss_cold: 2.25 ps between the halves of 16 cycles at code 63 (trim_ends), and 2.0 ps between halves of 10 cycles at code 32 (sensitivity). The period rose by 70 ps over 3 us, still rising at the end.

## 2. Cause

The bottom plates of the switched-out trim bits float. Each negative peak of the ring swing pulls a plate below ground and forward-biases its switch's drain junction, which charges the plate up until the peaks barely conduct. At 125 C the junctions conduct enough that this takes about a microsecond, and the period follows the plates. Thin-oxide switches 0.5 um long and thick-oxide switches drifted the same way in a scratch run, which points at the junction and not at channel leakage. Resistors of equal time constant (200 ns) from every plate to ground removed the drift, but the loss they add lowers the stage gain by 3.4 % at code 63.

## 3. Fix

None in the circuit yet. The benches whose figures allow it read the ring after 2 us (sensitivity, sensitivity at codes 0 and 63, pushing) and read the pairs to 20 ps, as the two runs of a pair share the drift. The trim end points are read to 50 ps. The linearity bench keeps its 0.3 ps resolution and its settling check, so at ff_hot it shows the drift as a failure. A plate keeper that holds the switched-out plates without loss is the open design action.
