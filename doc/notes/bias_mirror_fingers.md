# Bias mirror ratios with single-finger devices

## 1. Failure

The first frisk_bias drew its PMOS mirror devices as single fingers, W = 16 for the unit branches and W = 4 for the quarter-current copies. The vcm branch then carried 0.271, 0.305 and 0.247 of the unit current at tt, ss_cold and ff_hot instead of 0.25, an error of 22 % at ss_cold that was worth about 20 mV of vcm.

## 2. Cause

The pfet_01v8_lvt model bins by finger width, so a 16 um finger and a 4 um finger do not scale with W. With equal gate and drain voltages at L = 2, the table below compares a 16 um device with a 4 um one.

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| W = 16, one finger | 3.90 | 3.06 | 4.23 |
| W = 16, nf = 4 | 4.00 | 4.05 | 3.99 |

## 3. Fix

Every PMOS mirror device in frisk_bias is built from 4 um fingers (W = 16 with nf = 4). The nfet_01v8 and nfet_01v8_lvt models show the same effect in a smaller measure, so mirrors of nbias in other blocks should also be drawn as 4 um fingers. A single-finger nfet_01v8 of W = 48 carries 3 to 10 % more than 12 units of the W = 4 diode, while W = 48 with nf = 12 stays within 3 %.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.
