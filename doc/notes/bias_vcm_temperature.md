# vcm drift with the nbias diode

## 1. Failure

The first vcm was the Vgs of the nbias diode plus Iu times three unit resistors, fed from the nbias branch. It read 0.880, 0.903 and 0.955 V at ss_cold, tt and ff_hot, outside its 0.85 to 0.95 V window at ff_hot.

## 2. Cause

The nbias diode (nfet_01v8, W = 4, L = 1) runs at 2.5 uA/um, close to its zero temperature coefficient. Its Vgs fell by only 13 mV from tt to ff_hot while Iu*R rose by 36 %, so the resistor term had nothing to cancel against.

## 3. Fix

vcm has its own branch at Iu/4 into a narrow diode (nfet_01v8, W = 1, L = 1) with 12 unit resistors above it. The narrow device sits in a bin whose Vgs falls about as fast as Iu*R rises. The table below gives vcm of the final cell.

| Case | vcm |
|---|---|
| tt, 1.80 V | 0.885 V |
| ss_cold, 1.62 V | 0.889 V |
| ff_hot, 1.98 V | 0.907 V |
| ff_hot, 1.62 V | 0.898 V |
| ff_hot with high passives, 1.62 V | 0.865 V |
| ss_cold with low passives, 1.62 V | 0.914 V |

A 30-sample mismatch run at tt gives a standard deviation of 13 mV (0.860 to 0.914 V), about half of it from the mismatch of the unit current.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.

The PMOS mirror was cascoded later (note: Bias mirror ratio pushed by the supply). The bias bench then read vcm at 0.882, 0.895 and 0.899 V at tt, ss_cold and ff_hot (signoff sim, bench bias, no mismatch).
