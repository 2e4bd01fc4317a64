# Limiter offset and duty cycle under mismatch

## 1. Failure

The first sizing (input pair 8/0.15 LVT, diode loads 4/0.35 LVT PMOS) met the duty cycle at the three corners, but a 20-sample fixed-seed mismatch run at 13 MHz and the smallest amplitude (0.15 V differential peak) gave a duty cycle standard deviation of 1.5 to 1.8 %, with a worst sample at 46.2 %. Of the devices used here, the LVT PMOS has the largest threshold mismatch coefficient (10.9 mV um), and the short loads contributed nearly as much offset as the pair (5.8 mV against 7 mV).

## 2. Fix

The loads and output mirrors were made 1 um long, which raises the first stage gain to about 3.8 and shrinks their share of the offset to about 2 mV. The pair was enlarged to 10/0.25. The larger pair and higher gain would have pushed the input capacitance to 28 fF, so two off NMOS devices of half the pair width now couple each input to its in-phase load node and cancel most of the gate-drain Miller charge. The input capacitance is 20 to 23 fF and the input-referred offset is 5.4 to 5.6 mV sigma (threshold terms only, from the trip-point sensitivity to each device).

The table below gives the duty cycle of the 20-sample runs at 13 MHz and 0.15 V differential peak.

| Corner | Mean | Sigma | Range |
|---|---|---|---|
| tt | 49.99 % | 0.85 % | 48.95 % / 52.05 % |
| ss_cold | 50.55 % | 1.12 % | 48.07 % / 52.39 % |
| ff_hot | 49.81 % | 1.29 % | 46.83 % / 51.95 % |

The figures here are from a testbench of the limiter alone, with sine inputs behind 2.5 kOhm and 4 pF at each corner, which the project does not keep.
