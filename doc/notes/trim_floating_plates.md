# Ring period drifts at ff_hot for microseconds after the start

## 1. Failure

At ff_hot the half-window settling check failed on benches that were settled at tt and ss_cold: 2.25 ps between the halves of 16 cycles at code 63 (trim_ends), and 2.0 ps between halves of 10 cycles at code 32 (sensitivity). The period rose by 70 ps over 3 us, still rising at the end.

## 2. Cause

The bottom plates of the switched-out trim bits float. Each negative peak of the ring swing pulls a plate below ground and forward-biases its switch's drain junction, which charges the plate up until the peaks barely conduct. At 125 C the junctions conduct enough that this takes about a microsecond, and the period follows the plates. Thin-oxide switches 0.5 um long and thick-oxide switches drifted the same way in a scratch run, which points at the junction and not at channel leakage. Resistors of equal time constant (200 ns) from every plate to ground removed the drift, but the loss they add lowers the stage gain by 3.4 % at code 63.

## 3. Fix

Not made. A keeper from each plate to vss, one unit per capacitor unit and within 1 % of the load's conductance, was tried in three forms, and none held the period steadier than the floating plates. The table below gives each attempt, its figure and the note that records it.

| Attempt | Result at ff_hot, code 63, halves of 20 cycles after 1.5 us | Note |
|---|---|---|
| floating plates, as built | 2.60 ps (7.95 ps/us) | this note |
| weak-inversion keeper, fixed gate | 7.16 ps, period 0.8 % longer | Plate keeper with a fixed gate pumped the plates |
| keeper gate following the node through two units | 3.86 ps, and code changes leave plates 30 to 60 mV off vss | Trim bench settling failed at ff_hot with plate keepers; Ring benches start every trim plate off vss |
| 16 MOhm ideal resistor a unit (analysis only, no kit device) | 0.20 ps | Trim bench settling failed at ff_hot with plate keepers |
| LVT NMOS 0.42/1 a unit with its gate on the plate, so that the plate leaks alike above and below vss | 6.20 ps against 2.85 ps floating in the same run, period 1.5 % longer | this note |

The gate-on-plate keeper was sized so that the off switch and the keeper together draw nearly the same current at +0.2 and -0.2 V on the plate at ff and 125 C (3.3 and 2.6 nA, from an operating-point sweep of the two devices). In the ring (the trim_ends deck at ff_hot cut to its code 63 level, drawn core of the segmented reference legs, 20 cycles after 1.5 us) it drifted more than the floating plates, because it pulls every plate back from its start offset at nanoamperes, which takes microseconds, and its gate adds capacitance to every plate.

A linear keeper would work, but 16 MOhm a unit is some 2,000 squares of the kit's poly and some 900 um of gate length for a MOS device in triode. The tracking keeper also loads every node with 60 fF more, which took code 63 at ss_cold and 2.75 kOhm to 20.593 MHz (note: Trim range lost its top end at ss_cold with plate keepers). The keeper therefore stays open. The sensitivity benches read their levels in the order -1 %, +1 %, -1 % inside one transient and average the outer two, which removes the creep from the difference, and they allow 5 ps between half windows. The trim bench allows 2 ps and the trim ends 5 ps. The linearity bench keeps 0.5 ps, so at ff_hot it shows the creep as a failure.
