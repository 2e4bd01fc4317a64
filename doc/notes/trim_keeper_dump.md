# Trim bench at ss_cold after a plate dump

## 1. Failure

With the first plate keepers (a replica of the keeper itself setting the holding level, and every bench starting with its code and the boost already set in the operating point), `signoff sim signoff/frisk_ring.toml trim --corner ss_cold --samples 0` stopped in its settling check at 1 ps between half windows: 1.055 ps at code 47 and, read without the check, 1.458 ps at code 15. A copy with a 6 % larger trim unit failed the same way at code 16 (1.251 ps), a change that switches 15 units in and releases none.

## 2. Cause

A plate switched in dumps its charge on the ring node. The keepers held the switched-out plates at 0.34 to 0.46 V at ss_cold, and the plates of the first code, charged in the operating point where the keeper's current falls to the leakage of a cold junction, at about 0.85 V. Each dump is a common-mode step on all six nodes, and at ss_cold the ring took about 0.35 us to recover its period: after code 15 was set the periods read 65707, 66928, 67995, 68188, 68207 and 68209 ps, so the first read at 0.3 us still carried 2 to 20 ps. With floating plates, which sit near vss, the same change settled within 0.2 us (67877, 68091, 68110, 68112 ps, run of commit 4468a81).

## 3. Fix

The replica that sets the holding level is an LVT device, which places every plate about 0.15 V lower, and every bench sets its first code 10 ns after code 0 with the boost, as the logic does after reset, so no plate starts at its operating-point level. The same bench with the trim as finally centred (commit 054c930) then read at most 1.18 ps at ss_cold (code 61), where the periods cycle by cycle scatter by 1 to 2 ps with the step placement at 400 ps, and at most 0.47 and 0.44 ps at tt and ff_hot. The ring benches therefore allow 2 ps between half windows, a tenth of a 20 ps resolution, and the lowest switched-out plate stayed at 0.164 V at ss_cold against the project's floor of 0.1 V.
