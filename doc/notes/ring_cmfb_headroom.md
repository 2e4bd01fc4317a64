# Output common mode 124 mV low

## 1. Failure

In the first ring, run with an ideal 10 uA bias at tt, the centre taps settled at 0.776 V against a vcm of 0.9 V.

## 2. Cause

The CMFB input pair was 2/2 LVT, chosen for a low gm. At 10 uA that is strong inversion, so its gate-source voltage was about 0.66 V and the 8/1 tail was left with 0.11 V, in triode. The tail then sank less than 20 uA, and the loop settled where the diode on the vcm side carried what the stage loads need, with the centre tap far below vcm.

## 3. Fix

The input pair is 8/1 LVT, near weak inversion, which leaves the tail about 0.3 V. The centre taps now settle at 0.866 V at tt, 34 mV below vcm, which is the loop's DC error with a loop gain near 67. The loop still crosses at 8 to 17 MHz with 75 to 85 degrees of margin (cmfb bench).
