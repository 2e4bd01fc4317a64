# Bias current pushed by the supply

## 1. Failure

Without cascodes the unit current rose from 9.44 to 10.38 uA at tt between 1.62 and 1.98 V, about 10 % over the supply range, and vcm followed it by 22 mV. At ss_cold and 1.98 V vcm reached 0.942 V, close to its 0.95 V limit. Lengthening the PMOS mirror to L = 4 left the shift at 8.5 %.

## 2. Cause

The drain of the wide devices (L = 0.5, nfet_01v8_lvt) sat one PMOS Vgs below the supply, so their drain-induced barrier lowering raised the wide branch's current with vdd, and the loop turned that into a higher unit current.

## 3. Fix

An LVT cascode (W = 32, L = 0.5) sits on each core branch. The reference-side cascode is diode-connected on top of the reference device and biases the other, so both core drains stay near ref_gate and the start-up can kick the stack from the cascode node. The table below gives the unit current of the final cell against supply.

| Corner | 1.62 V | 1.98 V | Change |
|---|---|---|---|
| tt | 9.86 uA | 10.22 uA | 3.6 % |
| ss_cold | 7.26 uA | 7.64 uA | 5.2 % |
| ff_hot | 14.28 uA | 14.66 uA | 2.7 % |

The reference branch now needs the cascode node at 1.19 V at ss_cold, which leaves xp_ref 0.29 V above saturation at 1.62 V.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.

The PMOS mirror was cascoded later, after the ring pushed 2.02 %/V at ss_cold (note: Bias mirror ratio pushed by the supply). With it the unit current changes by 0.51 % at tt, 0.84 % at ss_cold and 0.60 % at ff_hot from 1.62 to 1.98 V (scratch DC sweep of the bias alone), so the table above describes the cell before that change.
