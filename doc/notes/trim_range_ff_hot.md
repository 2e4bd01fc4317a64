# Trim range missed its bottom end at ff_hot

## 1. Failure

With 4.5 um trim units the trim_ends bench read 20.55 MHz for code 0 at ff_hot with 2.25 kOhm, against the project's limit of 20.4 MHz, while code 63 at ss_cold with 2.75 kOhm read 20.81 MHz against 20.6 MHz.

## 2. Cause

The span is not the same at every corner. It was 1.591 at ss_cold, 1.564 at tt and only 1.535 at ff_hot, because the capacitance that no trim bit switches (device junctions and gates, wiring, the switched-out bits' residue) is a larger share of each node where the MIM runs 11 % low. The plan's 1.58 centre assumed one span for all corners.

## 3. Fix

The unit is 4.58 um square (3.6 % more capacitance) and the fixed MIMs 0.3 % larger. The table below gives the trim figures after the change, from the first whole sign-off run of the schematic (benches trim and trim_ends, no mismatch). The end points are run only at the corner that their rows hold.

| Corner | span_ratio | max_step_pct | code 63, 2.75 kOhm | code 0, 2.25 kOhm |
|---|---|---|---|---|
| ss_cold | 1.610 | 0.955 | 20.75 MHz | 13.63 MHz |
| tt | 1.581 | 0.912 | not run | not run |
| ff_hot | 1.553 | 0.888 | 29.89 MHz | 20.26 MHz |

Both ends now clear their limits by 0.7 %. The largest step follows (span - 1)/63 and is 0.955 % at ss_cold, so this architecture leaves little room between the coverage and the 1 % step limit.
