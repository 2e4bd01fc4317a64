# Limiter leakage with nbias at vss

## 1. Failure

With nbias held at vss, the first limiter drew 35 uA at ff_hot, and its output level was set by leakage alone. The LVT PMOS output mirrors, then 0.35 um long, leaked about 12 uA each with zero gate drive. The single-ended node (stage2) settled near 0.7 V, where the first output inverter conducts. At tt and ss_cold the same circuit drew under 0.1 uA.

## 2. Fix

An enable is derived from nbias inside the block. One bias unit pulls a node low against a 1.4 uA PMOS (tt), and an inverter turns it into the enable. The enable drives an NMOS footer under the return mirror and a small PMOS that pulls stage2 to vdd, so out is high while the block is off. The output mirrors and loads were lengthened to 1 um for matching, which also cuts their leakage to about 0.3 uA. The inverter PMOS devices are 0.18 um long, because at 0.15 um an off PMOS leaks 0.2 uA/um at ff_hot.

The table below gives the current drawn with nbias at vss, taken from a 2 us transient with the inputs at 0 V and at 0.9 V.

| Corner | Supply current | out |
|---|---|---|
| tt | 0.04 nA | vdd |
| ss_cold | 0.02 nA | vdd |
| ff_hot | 25 nA | vdd |

The figures here are from a testbench of the limiter alone, with sine inputs behind 2.5 kOhm and 4 pF at each corner, which the project does not keep.
