# CMFB bench read no loop at 2.75 kOhm

## 1. Failure

The cmfb bench at ff_hot gave no phase margin at 2.75 kOhm for every stage, with a loop gain of 0.3 at DC, while 2.25 kOhm gave 75 to 82 degrees. At ss_cold every case failed the same way.

## 2. Cause

The operating point of the ring was not its balanced one. ngspice settled on a false solution with 0.24 V across the sense stage and 0.05 V of the opposite sign across reference stage 2, which the inverting loop cannot hold, and the AC loop gain around that point is meaningless.

## 3. Fix

The bench gives the ring nodes a nodeset at their balanced level, and fails a case whose operating point leaves more than 1 mV across the three stages, so a false point can never give a figure. All twelve cases now converge at every corner.
