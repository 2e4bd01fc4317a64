# CMFB bench read no loop at the crossings

## 1. Failure

At the four crossings of the crossing record the cmfb bench (`signoff sim records/frisk_ring.toml cmfb --corner CORNER --samples 0`, extracted core) read a phase margin of 0 in most cases, because the loop gain it measured never reached 1 at DC. The table below gives the DC loop gains. Every case passed the bench's balance check (less than 1 mV across the three stages).

| Crossing | Cases at 0 deg | DC loop gain of those cases | Other cases |
|---|---|---|---|
| ss_cold_high_supply | 12 of 12 | 0 to 0.25 | none |
| ff_hot_low_supply | 12 of 12 | 0.018 to 0.37 | none |
| ss_hot_low_passives | 9 of 12 | 0.02 to 0.51 | code 63 at 2.75 kOhm: 70.4, 77.9 and 75.4 deg, loop gain 58 |
| ff_cold_high_passives | 12 of 12 | 0.0001 to 0.085 | none |

The sign-off run of the same bench on the same core reads 77 to 81 degrees with a loop gain near 67 at tt.

## 2. Cause

The block's operating point has a second solution, with the bias's ready latch low and the kick on, and with the extracted core, whose fingers are merged into multiplied devices, ngspice's gmin and source stepping both fail. It then falls back to a transient operating point, which can end on a point with the CMFB amplifiers steered off. That point is balanced too, so the 1 mV check passed it. The same failure gave 0 degrees at tt and no value at ss_cold in a sign-off run of the front end after the bias was cascoded.

## 3. Fix

The bench now finds the operating point in three steps: the bias alone, then the whole block with the schematic core, seeded by the bias's voltages, and then every case with the given core, seeded by both. A node of a schematic subcircuit (xcore.xs0.tail) is named xcore.xs0_tail in the extracted core, and seeds for nets that the given core lacks are left out. With the seeds every case converges without stepping at tt, ss_cold and ff_hot and at crossings (a), (b) and (c) (signoff sim, bench cmfb, commit 6e7afca). At (d), ff_cold_high_passives, the block with the schematic core did not converge either, so the bench still read 0 degrees there on transient operating points. Section 4 gives the cause and the fix. The crossing record gives the figures.

## 4. Fast transistors with high passives at -40 C

### 4.1 Cause

The block has a proper operating point at this crossing, and Newton fails only from the bench's starting point. The seed deck of the run `signoff sim records/frisk_ring.toml cmfb --corner ff_cold_high_passives --samples 0` seeds the six ring outputs and the bias, and leaves the trim arrays, the limiter and the readout logic at 0 V. Scratch runs of that deck (ngspice -b on seed_op.sp from the run folder) gave the results in the table below.

| Seed deck, schematic core, code 32 | Result |
|---|---|
| as written, -40 C | Newton, gmin and source stepping fail, transient operating point off balance |
| as written, 27 C and 20 C | converges in about 1 s |
| as written, 10, 0, -20 and -30 C | fails as at -40 C |
| every net seeded from the 27 C solution, -40 C | converges in 1.3 s, ring outputs at 0.8157 V, balanced, pg0 at 0.639 V, ready high |
| trim, limiter and readout nets (59) seeded from 27 C, -40 C | converges |
| only the trim nets, only the limiter, or only the limiter and readout nets seeded | fails |
| limiter, readout and trim arrays taken out (diagnosis only) | converges without new seeds |
| only the readout and limiter, or only the trim arrays, taken out | fails |

At the balanced point the readout sits at its switching threshold. The limiter's output stage rests at 0.62 V at -40 C and 1.10 V at 27 C, its output lim flips from 0.005 V at 27 C to 1.795 V at -40 C, and two inner nodes of the mixer flip-flop rest at 0.51 and 0.72 V.

The cases with the extracted core failed in the same way. A case whose operating point fails falls back to a transient one, and in a scratch run of the case deck at code 0 its taps settled near 1.73 V, as if the 1 GH break held the loop open through the whole ramp. That point is balanced, so it passes the 1 mV check, and its DC loop gain under 0.1 gives 0 degrees.

### 4.2 Fix

The fix lies in the bench's search for the operating point alone, and the circuit and the measurement are unchanged. When the seed operating point fails, the bench solves the same deck at 27 C, then solves it again at the corner's temperature with every net of the 27 C solution as a seed. At such a stepped corner the cases are seeded on every net of the block outside the core as well, and the trim decode nets (t0s to t5s, trim0 to trim5, on0 to on5) get seeds that follow each case's code bits. Three steps were needed, as the table below shows for the cases with the extracted core.

| Attempt | Result at ff_cold_high_passives |
|---|---|
| seed operating point stepped from 27 C, cases seeded on the core and bias as before | seed converges, all 12 cases fall back to transient operating points, 0 deg |
| as above, and every other net seeded at the seed's code 32 levels | 6 cases at code 63 converge (76.1 to 81.7 deg), the 6 at code 0 do not |
| as above, with the trim decode nets following each case's code | all 12 cases converge |

A corner whose seed operating point converges directly, as tt, ss_cold and ff_hot do, takes the same path as before, and its decks are unchanged byte for byte. The table below gives the worst phase margin of the 12 cases before and after the change, from `signoff sim signoff/frisk_ring.toml cmfb --corner CORNER --samples 0` for the sign-off corners and `signoff sim records/frisk_ring.toml cmfb --corner ff_cold_high_passives --samples 0` for the crossing.

| Corner | Before, commit 74375aa | After, commit 12e8194 |
|---|---|---|
| tt | 72.8838 deg | 72.8838 deg |
| ss_cold | 76.6040 deg | 76.6040 deg |
| ff_hot | 70.0365 deg | 70.0365 deg |
| ff_cold_high_passives | 0 deg in 12 of 12 cases, no value | 76.1191 deg, best 84.6456, DC loop gain 65.67 |

The planted fault with swapped CMFB inputs still reads 0 degrees at tt, ss_cold and ff_hot, with DC loop gains of -57 to -67, in runs of the same commands on a patched copy. It reads 0 degrees at ff_cold_high_passives too, where its seed operating point converges without the step. The stepped seed takes about 4.5 minutes at the crossing, most of it in the first seed operating point's failed stepping.
