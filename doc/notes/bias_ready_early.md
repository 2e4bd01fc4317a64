# Bias-ready raised before the current was up

## 1. Failure

The first ready signal came from one comparator, a quarter-current copy of the mirror against a replica of one wide device on five unit resistors. After enable it rose when the mirrored load current was 19 % (tt), 27 % (ss_cold) and 15 % (ff_hot) of its final value, and on a slow supply ramp at 55 to 61 %.

## 2. Cause

Three effects added up:
- The core settles about 100 ns before the 2.5 pF of mirror gates on nbias has charged.
- The comparator measures the mirror against the wide devices, which agree at any current once the loop has settled, so it tells that the loop has settled and not the level. With five resistors the replica also sank 0.99 of the copy in steady state, which left no margin.
- On a supply ramp the reference-side PMOS leaves saturation below about 1.3 V while the mirror side still looks settled, so the current stays low with every comparator satisfied.

## 3. Fix

The loop comparator now has seven unit resistors, which leaves 25 % margin in steady state. A second comparator (lag) holds ready low until three stacked W = 4 units on nbias outrun 0.24 of the mirror current, and an LVT PMOS between the mirror gate and the cascode node pulls lag high whenever the reference-side PMOS leaves saturation. Once ready is high, a switch shorts the top of the stack. Without that hysteresis a slow ramp at ff_hot gave a double edge 10 ns wide.

The table below gives the unit current at the rising edge of ready in the final cell, as a share of its final value.

| Corner | After enable | On a 20 us supply ramp |
|---|---|---|
| tt | 99.8 % | 85 % |
| ss_cold | 99.5 % | 85 % |
| ff_hot | 99.4 % | 85 % |

Below about 0.36 V of supply the output inverter is not powered well enough to hold ready at a defined level, so it sits near half the supply there.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.

The PMOS mirror was cascoded later (note: Bias mirror ratio pushed by the supply). The bias bench then read ready at 100.1, 99.5 and 100.1 % of the final current after enable and 88.6, 90.0 and 87.3 % on the supply ramp, at tt, ss_cold and ff_hot (signoff sim, bench bias, no mismatch).

The lag comparator was resized later, after ready stayed low in hand runs at -40 C (note: Bias ready held low by a thin lag margin). Its mirror copy carries 0.20 instead of 0.24 of the mirror current, and the LVT PMOS on the cascode node is 24 um wide.
