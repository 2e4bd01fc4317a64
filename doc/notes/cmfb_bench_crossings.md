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

The bench now finds the operating point in three steps: the bias alone, then the whole block with the schematic core, seeded by the bias's voltages, and then every case with the given core, seeded by both. A node of a schematic subcircuit (xcore.xs0.tail) is named xcore.xs0_tail in the extracted core, and seeds for nets that the given core lacks are left out. With the seeds every case converges without stepping at tt, ss_cold and ff_hot and at crossings (a), (b) and (c) (signoff sim, bench cmfb, commit 6e7afca). At (d), ff_cold_high_passives, the block with the schematic core does not converge either, so the bench still reads 0 degrees there on transient operating points. That case stays open. The crossing record gives the figures.
