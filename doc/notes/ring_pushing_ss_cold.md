# Supply pushing over its limit at ss_cold

## 1. Failure

The pushing bench at ss_cold reads 2.02 %/V between 1.62 and 1.80 V, against the specification's 2 %/V. It reads 1.16 %/V at tt and 0.53 %/V at ff_hot (sign-off run of the schematic, no mismatch).

## 2. Cause

The ring's frequency follows its bias current, and the unit current of frisk_bias moves by 2.7 to 5.2 % across the supply range. The table below gives the figure at ss_cold for the runs made so far (signoff sim, pushing, ss_cold).

| Run | pushing_pct_per_v |
|---|---|
| as built | 2.02 |
| attempt 1: stage loads 100/1 and CMFB diodes 16/1 | 2.14 |
| analysis: frisk_bias replaced by an ideal 7.83 uA source and a 0.889 V vcm | 0.62 |

Longer loads made it worse and cost CMFB margin (55.3 degrees at ff_hot), so the output resistance of the stage is not the cause. With the bias held ideal the ring itself pushes 0.62 %/V, which places the cause in the bias's supply rejection.

## 3. Fix

Not made yet. The bias needs a unit current that holds within about 1 % from 1.62 to 1.98 V at ss_cold, for example by cascoding its PMOS mirror. The row stays on the pending list until then.
