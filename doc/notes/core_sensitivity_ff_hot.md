# Extracted core still settling at ff_hot

## 1. Failure

`signoff run signoff/frisk_core.toml` measured the sensitivity of the extracted core at tt (0.2657) and ss_cold (0.2780), but not at ff_hot. There the settling check of the sensitivity bench failed. The two half-window periods of the ring at 2475 Ohm were 43.2440 and 43.2464 ns, 2.41 ps apart against a limit of 2.0 ps. An earlier run of the same core, with its upper MIMs 0.06 um lower, failed the same way at 2525 Ohm, by 2.28 ps. On the schematic, with the estimated wire loads, the same bench settled at ff_hot (0.2545 in the frisk_ring sign-off run of the results table).

## 2. Cause

This is the drift of the switched-out trim plates at 125 C, described in the note on the floating trim plates. The bench reads each ring after 2 us to 20 ps, and on the schematic the drift stayed inside a tenth of that. The extracted core's ring is about 5 % slower (see the note on the extracted MIMs), and its half windows drift apart by 2.3 to 2.4 ps, just over the limit that the schematic ring met.

## 3. Fix

None in the core. The row is listed as pending (frisk_core:spec:sensitivity) with the figures above, and it closes with the plate keeper that the trim arrays still need.
