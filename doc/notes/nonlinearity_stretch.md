# Period nonlinearity above the stretch goal

## 1. Failure

The specification's stretch goal holds the period's nonlinearity against R to 0.25 % of span over dR/R of -2 to +2 %. The linearity bench on the extracted core reads 0.310 %, 0.335 % and 0.301 % at tt, ss_cold and ff_hot (sign-off run of a clean clone of commit 8c9bb38), so the stretch row is missed at every corner while the binding 0.5 % row is met.

## 2. Cause

The ring swings about twice the input pair's linear range, so it sits between a linear ring of three single-pole stages and one that switches hard. A linear ring with equal stages gives about 0.33 % of span over +-2 %, because the sense stage's phase atan(w R C) bends with R, and a ring that switches hard is nearly linear in R. The figures sit near the linear ring's.

## 3. Attempt

The plan's Sensitivity paragraph names the sense stage's share of the loop as the lever: in the single-pole picture a lighter sense stage gives 0.24 % instead of 0.29 %. One attempt was made, a copy with the sense node's fixed MIM a quarter smaller (46 x 21.83 um instead of 46 x 29.11 um) and its trim unit scaled alike (3.604 um instead of 4.161 um), read by `signoff sim signoff/frisk_ring.toml linearity --corner tt --samples 0` on that copy at commit 8b0ac7e. That deck still used the solver's own step placement. It gave a nonlinearity of 0.2866 % at tt, against 0.3075 % for the design as built with the same deck (clean-clone run of commit ffc2286), with a span of 573.6 ps, so the lighter sense stage bends the curve less, but not to 0.25 %, and it would move the trim's centre and every node's scaling. The row stays on the pending list with its figures, and the design keeps its sense node.
