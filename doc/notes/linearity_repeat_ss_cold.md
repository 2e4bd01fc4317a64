# Second difference of the period moves with the time step at ss_cold

## 1. Failure

The linearity bench at ss_cold (`signoff sim records/frisk_ring.toml linearity --corner ss_cold --samples 0`, the sign-off deck on the extracted core) gave repeat_ps = 0.468, against the 0.3 ps of the project's row linearity_repeat. The same bench at tt gave 0.175 ps.

## 2. Cause

The move is in the ring and not in the 30-cycle read of the repeat. The whole nine-level sweep at a 100 ps step (bench linearity_half, 50 cycles a level) gave a second difference of -7.177 ps at ss_cold against -7.557 ps at 200 ps, a move of 0.38 ps, while the span moved by 0.16 ps only. The common shortening of the period by (w*h)^2/12 is too small to bend the curve by that much, so part of the integration error at ss_cold depends on the sensor level. The nonlinearity itself moved by 0.0065 % of span, far inside the 0.05 % that the sweep at half the step must show.

## 3. Fix

None yet. The row stays open at ss_cold. A smaller step in the sign-off bench, or a repeat read at both steps over the same 50 cycles, are the candidates, and each costs CPU that the budget in section 6 of the frisk-ring architecture has to find.
