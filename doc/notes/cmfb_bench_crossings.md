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

Not established. At ss_hot_low_passives the same stage reads a loop gain of 0.5 at code 0 and 58 at code 63, and a trim code can't move a common-mode loop gain by a factor of a hundred, while the startup and sensitivity benches show a ring running normally at every crossing. The figures therefore point at the operating point that the bench linearises rather than at the loops. A state with no current in the bias, or with a CMFB amplifier fully steered, is balanced too, so the 1 mV check does not reject it. The operating points fall back to transient ones (ngspice's gmin and source stepping both fail), and their end state is not checked for current.

## 3. Fix

None in the circuit. The bench needs a check that the operating point carries the bias current and that every centre tap lies near vcm, so that a false point fails as a false point and not as a missing margin. Until then the crossings give no figure for the CMFB phase margin.
