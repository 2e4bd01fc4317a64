# Plate keeper with a fixed gate pumped the plates

## 1. Failure

The first keeper held each switched-out plate with weak-inversion NMOS units whose gates sat at a fixed bias from a replica in frisk_bias (4.5 uS for the 63 units of one array at ff_hot). At ff_hot, code 63 and 2.5 kOhm the period drifted faster than with floating plates: the two halves of 20 cycles read after 1.5 us differed by 7.16 ps (21.7 ps/us), against 2.60 ps (7.95 ps/us) with no keeper. The period also settled 0.8 % longer than with floating plates.

## 2. Cause

A weak-inversion keeper with its gate held still is a diode in effect. Above vss its current saturates at a few nanoamperes, below vss it grows by e for every thermal voltage, because the plate side becomes the source. A plate that swings 0.23 V peak to peak therefore settles about 54 mV above vss, where the keeper clamps every negative peak and adds capacitance to the node. A plate that starts above that level comes down only at the keeper's saturation current, so the mean of the MSB plate of stage 1 took 3.5 us to come down from 0.19 to 0.06 V.

## 3. Fix

The keeper gate of each array follows the node through two capacitor units, by about 0.6 of the plate swing. The keeper current is then close to odd in the plate voltage, and the switched-out plates settle within 5 mV of vss (see the note on floating trim plates). Figures are from scratch transients of the whole block with the trim code held, read with measure::period over 20 cycles after 1.5 us.
