# Supply pushing over its limit at ss_cold

## 1. Failure

The pushing bench at ss_cold reads 2.02 %/V between 1.62 and 1.80 V, against the specification's 2 %/V. It reads 1.16 %/V at tt and 0.53 %/V at ff_hot (sign-off run of the schematic, no mismatch).

## 2. Cause

The ring's frequency follows its bias current, and the unit current of frisk_bias moves by 2.7 to 5.2 % across the supply range. The table below gives the figure at ss_cold for the runs made so far (signoff sim, pushing, ss_cold).

| Run | pushing_pct_per_v |
|---|---|
| as built | 2.02 |
| attempt 1: stage loads 100/1 and CMFB diodes 16/1 | 2.14 |
| analysis: frisk_bias replaced by an ideal 7.83 uA source and a 0.889 V vcm | 0.62 |
| attempt 2: PMOS mirror of frisk_bias cascoded, cascodes L = 0.5 | 0.11 |
| attempt 3: cascodes L = 0.75, final | 0.088 |

Longer loads made it worse and cost CMFB margin (55.3 degrees at ff_hot), so the output resistance of the stage is not the cause. With the bias held ideal the ring itself pushes 0.62 %/V, which places the cause in the bias's supply rejection.

## 3. Fix

The PMOS mirror of frisk_bias is cascoded, so every mirror device that sets a current works at one Vsd whatever the supply (see the note on the bias mirror ratio pushed by the supply). The unit current now moves by 0.51 % at tt, 0.84 % at ss_cold and 0.60 % at ff_hot from 1.62 to 1.98 V, against 3.6, 5.2 and 2.6 % before in the same DC sweep.

The table below gives the ring's frequency at code 32 and the pushing figure at each corner with the final cell, from `signoff sim signoff/frisk_ring.toml pushing --corner C --samples 0` (schematic, no mismatch). The frequencies were read from the bench's own waveforms after 2 us.

| Corner | 1.62 V | 1.80 V | 1.98 V | pushing_pct_per_v | Before |
|---|---|---|---|---|---|
| tt | 19.688 MHz | 19.673 MHz | 19.663 MHz | 0.43 | 1.16 |
| ss_cold | 16.442 MHz | 16.439 MHz | 16.438 MHz | 0.088 | 2.02 |
| ff_hot | 23.986 MHz | 23.956 MHz | 23.934 MHz | 0.70 | 0.53 |

With the bias held nearly constant, the ring now falls slightly with the supply at every corner, and the worst segment is 1.62 to 1.80 V. The figure at ff_hot rose, which suggests that the old bias drift cancelled part of the ring's own pushing there. Attempt 2 gave 0.36 %/V at tt and 0.60 %/V at ff_hot. Every corner is below the design target of 1.5 %/V, which leaves margin to the specification's 2 %/V.
