# Model supply term read at code 63

The model bench first read the supply term by repeating its last fit point, code 63 at 2.25 kOhm, after a supply step of 0.18 V. At tt that gave -0.11 %/V, against -0.30 %/V from the same step at code 32 and 2.5 kOhm, and at ss_cold +0.20 %/V against -0.06 %/V.

Cause: the pushing depends on the code. At code 63 every trim plate is switched out and floats, so its level, set by the off switch's junction, moves with the supply. This explanation was not separated by a run of its own. The supply pushing row is read at code 32.

Fix: the fit points end at code 32 and 2.5 kOhm, and the supply point repeats that one, so the model's PUSHING_PER_V is the pushing of the untrimmed ring.
