# Limiter input capacitance unbalanced by a PMOS header

## 1. Failure

The first cure for the leakage with nbias at vss was a PMOS header on the supply of the output mirrors. Placed under the mirrors alone, its drop reduced their gate drive relative to the diode loads and cut the supply current at tt by about a quarter. Placed under the loads as well, it coupled the stage2 swing into both load nodes as a common-mode signal proportional to the differential input. The two inputs then differed by 1.1 fF at tt (12.3 fF on inp, 13.4 fF on inn, large-signal at 20 MHz), and by 2.2 fF in the small-signal analysis.

## 2. Fix

The header was removed and the disable was moved to an NMOS footer under the return mirror. The footer's drop is common to the mirror diode and its output device, so the ratio is kept, and no supply node of the loads moves with stage2. The inputs now differ by less than 0.2 fF at every corner.

The figures here are from a testbench of the limiter alone, with sine inputs behind 2.5 kOhm and 4 pF at each corner, which the project does not keep.
