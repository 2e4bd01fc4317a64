# Bias ready held low by a thin lag margin

## 1. Failure

In hand runs at -40 C, ready never rose, so the start kick never let go and the ring did not start. The whole ring at ss_cold with en stepped at 20 ns held lag at 1.27 V and compare at 1.54 V through 2 us. The bias bench at tt, -40 C and 1.8 V found no rising edge after enable nor on its supply ramp, with lag at 1.01 V, and a whole ring at the same point left ready low with en high from the operating point. The sign-off benches at the same corners passed.

## 2. Cause

ready needs lag low, and lag falls only while three stacked W = 4 units on nbias outrun a single-finger copy of the PMOS mirror (xlag_p) and the headroom detector (xlag_sat). With lag and compare held at the switching points of their readers in a settled loop, the stack outran that pull-up by only 16 to 19 % at every process, temperature and supply, and by about 17 % on average with a mismatch spread of 4.7 % (one standard deviation, 30 samples at tt). The two sides are a PMOS copy of the mirror and an NMOS stack on nbias, so any error in their ratio eats the margin directly, and a 20 % error balances lag near 1 V where neither side wins. xlag_sat carried less than 0.2 nA once settled and played no part. The compare decision held 38 to 46 %.

The hand runs that failed had been made without ngspice's HSPICE compatibility mode (ngbehavior=hsa), which the kit's models need and which signoff sets. Without it ngspice picks the model bin of a multi-finger device by its whole width, so each W = 16, nf = 4 mirror device was simulated as one 16 um device while the single-finger copies kept the 4 um bin (note: Bias mirror ratios with single-finger devices). xlag_p then carried 0.28 of the mirror current instead of 0.24 at tt and -40 C, and vcm read 0.922 V instead of 0.884 V. With the mode set, the same decks passed with the first cell (ready 0.34 us after en in the whole ring at ss_cold), and without it they pass with the fixed cell. The table below gives the lag margin of the first cell at 1.8 V in both modes, from a scratch deck of the bias alone with lag and compare held as above.

| Process | Temperature | With hsa | Without hsa |
|---|---|---|---|
| tt | -40 C | 18.2 % | -1.5 % |
| tt | 27 C | 18.0 % | 6.7 % |
| tt | 125 C | 16.9 % | 13.8 % |
| ss | -40 C | 18.8 % | -6.3 % |
| ss | 27 C | 18.8 % | 2.9 % |
| ss | 125 C | 17.8 % | 10.9 % |
| ff | -40 C | 17.9 % | 3.8 % |
| ff | 27 C | 17.5 % | 10.9 % |
| ff | 125 C | 16.2 % | 17.0 % |

## 3. Fix

xlag_p is now 3.2 um wide instead of 3.8 um, still inside the width bin of the 4 um mirror fingers, and carries 0.20 of the mirror current. The stack outruns it by 32.6 to 35.9 % at every process, temperature and supply, with a mismatch spread of 5.6 % at tt (30 samples, lowest 21 %), and by at least 7 % even without the compatibility mode at -40 C. ready can then rise earlier only where the current climbs slowly. After enable the unit current climbs from 75 to 85 % of its final value within about 10 ns, well inside lag's own fall, so ready still rises at 95 % of the final current or later. On a slow supply ramp xlag_sat sets the moment, and it now has to outrun a margin current about 1.7 times larger, so it is 24 um wide instead of 8 um. Its extra capacitance on the cascode node slows the bias start by 4 % at ss_cold, and its leakage adds 0.73 uA to the disabled current at ff_hot.

The table below compares the two cells at the sign-off corners. The figures from iu_ua to off_na come from the bias bench, the margins from the bias ready bench, and the ring's start-up and disabled current from the startup and disabled benches, all through signoff sim without mismatch. The disabled bench was run at tt and ff_hot only.

| Figure | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| iu_ua | 10.606 | 10.606 | 7.988 | 7.987 | 15.270 | 15.270 |
| vcm_v | 0.8820 | 0.8820 | 0.8948 | 0.8947 | 0.8990 | 0.8990 |
| startup_us | 0.2065 | 0.2103 | 0.3216 | 0.3336 | 0.1450 | 0.1486 |
| ready_pct | 100.9 | 99.9 | 100.2 | 99.9 | 100.9 | 98.3 |
| ready_ramp_pct | 89.1 | 88.5 | 90.9 | 90.3 | 87.5 | 86.9 |
| off_na | 0.96 | 1.66 | 0.029 | 0.029 | 837 | 1566 |
| lag_margin_pct | 18.0 | 34.8 | 18.5 | 35.2 | 15.9 | 32.6 |
| compare_margin_pct | 41.6 | 41.6 | 45.8 | 45.8 | 41.1 | 41.1 |
| Ring startup_us | 0.4749 | 0.4774 | 0.6839 | 0.6907 | 0.3354 | 0.3353 |
| Ring disabled current, uA | 0.0015 | 0.0022 | not run | not run | 0.963 | 1.692 |

The record Bias ready sweep gives ready's timing and both margins at all 27 points of process, temperature and supply, after enable at 20 ns and at 0.2 us, on 20 us and 1 us supply ramps and from the operating point. Every point met 85 % of the final current or later and both margins of at least 30 %. The whole ring at ss_cold with en stepped at 20 ns now raises ready 0.34 us after en, and 0.36 us without the compatibility mode.

The mismatch spreads are from hand runs of the scratch deck with the kit's mismatch switched on, seeds 1 to 30.
