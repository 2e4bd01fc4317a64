# Coarser time steps and shorter reads broke three bench reads

## 1. Failure

The ring benches were moved to larger time steps and shorter reads to bring CI inside its CPU budget. Three reads then failed.

| Bench | Change | Failure | Run |
|---|---|---|---|
| pushing | 200 ps to 800 ps | settling check at ff_hot and at ff_hot_low_supply, 2.70 and 2.30 ps between half windows against 2 ps | `signoff sim signoff/frisk_ring.toml pushing --schematic --samples 0`, `make crossings` |
| trim | code read 0.3 us after the code change to 0.2 us, four cycles | settling check at code 0 in mismatch sample 4 at tt, 2.82 ps against 2 ps, and 2.03 ps once the read was back at 0.3 us | clean-clone runs of `.ci/run` from commits cc6aefb and 7f53ee7 |
| sensitivity_codes | the creep allowance of 5 ps between half windows removed once the trim plates were held | at ff_hot, code 63, 3.7 ps between the halves of 16 cycles at 800 ps, against 1 ps | `signoff sim signoff/frisk_ring.toml sensitivity_codes --corner ff_hot --samples 0` on the first keeper design |
| linearity | 30 to 24 cycles a level, on uniform steps | linearity_repeat 0.309 ps at tt against 0.3 ps (0.130 ps with 30 cycles) | clean-clone run of `.ci/run` from commit 5b9ed16 |
| model | settling check from 5 to 2 ps, reads still 0.3 us after each change | at ss_cold, held-out point 3 (code 20 to 44, 16 units dumped and 32 released), 2.30 ps between half windows against 2 ps, the period still 25 ps short at 0.3 us | `make model-params` at commit 8b0ac7e |
| whole, trimmed | 200 ps to 300 or 400 ps | the mixer flip-flop gave false one-clock pulses, so the beat read failed or moved by 6 kHz | `signoff sim signoff/frisk_ring.toml whole --corner tt --samples 0` with the step changed |

## 2. Cause

A read of two cycles a half window carries the scatter of where the solver places its steps on the ring's edges. At 800 ps, and in one mismatch sample at 400 ps, that scatter alone reached the settling check's limit of a tenth of the bench's resolution, while the other twelve trim runs stayed under 0.82 ps. The flip-flop's internal nodes switch within a few hundred picoseconds, and at 300 ps and above the solver let its output follow D while the clock was high.

## 3. Fix

The pushing bench steps at 400 ps. The trim bench reads six cycles a code, 0.3 us after each code change, and its worst half-window difference over the thirteen runs of `signoff sim signoff/frisk_ring.toml trim` fell to 1.66 ps (ff_hot, code 63, the first code, where the floating plates still creep) and 0.65 ps elsewhere. The beat benches keep 200 ps and stop on the third beat edge instead. The model bench reads 0.4 us after each change, the calibration logic's hold-off. The linearity bench keeps 30 cycles a level. The current bench steps at 800 ps. The sensitivity benches stepped at 800 ps too until the trim plates were held, because their 5 ps allowance for the plates' creep hid the step placement. Their code 63 periods then wandered by 1 to 2 ps from one 0.3 us window to the next, so they step at 400 ps and read -1 % and +1 % only.
