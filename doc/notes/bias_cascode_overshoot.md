# Bias overshoot with large PMOS cascodes

## 1. Failure

A first sizing of the PMOS cascodes in frisk_bias used W = 32, L = 1 (nf = 8) for the unit branches, which brought the unit current's change from 1.62 to 1.98 V down to 0.38 % at tt and 0.60 % at ss_cold. After enable, the unit current then overshot its final value by 23.5 % at tt. With either of the two cascode gate biases tried, ready rose with the current at 121 to 122 % of final at tt, and at 128 % at ff_hot, against about 98.5 % before.

## 2. Cause

The larger cascodes put four times the gate area on pcas and twice the drain area on the branch nodes, which slows the loop while the start-up injector is still driving it. At tt ref_gate peaked at 0.60 V against 0.51 V final, and pcas dipped to 0.47 V against 0.76 V, about 0.2 us after enable.

## 3. Fix

The cascodes are W = 16, L = 0.75 (nf = 4), which keeps the change of the unit current below 1 % at every corner. The table below compares the two sizings at tt.

| Cascodes | Peak of unit current | ref_gate peak | pcas dip | ready_pct |
|---|---|---|---|---|
| W = 32, L = 1 | 123.5 % | 0.603 V | 0.47 V | 120.6 |
| W = 16, L = 0.75 | 103.0 % | 0.543 V | 0.70 V | 100.1 |

The cell before the cascodes peaked at 101.4 %. The figures here are from hand runs of benches/bias.sp at tt, outside the sign-off run, with added measures of the peaks.
