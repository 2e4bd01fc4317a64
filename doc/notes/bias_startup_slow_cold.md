# Slow start-up at ss_cold

## 1. Failure

With an NMOS source follower from vdd into the cascode node as injector, the bias took 1.77 us after enable and 2.34 us after the supply ramp to come within 5 % of its final current at ss_cold, against the 2 us limit of the specification.

## 2. Cause

The follower's source rose to 0.84 V with body effect on top, so its overdrive vanished and ref_gate stalled at 0.40 V against 0.57 V at the operating point. The wide devices then pulled the mirror down on their own, which took over a microsecond.

## 3. Fix

The injector is a pfet_01v8 (W = 0.42, L = 2) driven by the inverted start node, so its drive does not depend on the node that it lifts. In the zero-current state it delivers 3.2 uA at ss_cold and 8.6 uA at ff_hot. The table below gives the start-up time of the final cell from the bias testbench.

| Corner | From enable | From supply ramp |
|---|---|---|
| tt | 0.20 us | before 0.9 vdd |
| ss_cold | 0.32 us | 0.24 us |
| ff_hot | 0.14 us | before 0.9 vdd |

With the injector removed, a transient started from the zero-current state stays there for 5 us at tt and ss_cold, so the injector is what starts the bias at those corners.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.
