# Second difference of the period moves with the time step at ss_cold

## 1. Failure

The linearity bench at ss_cold (`signoff sim records/frisk_ring.toml linearity --corner ss_cold --samples 0`, the sign-off deck on the extracted core) gave repeat_ps = 0.468, against the 0.3 ps of the project's row linearity_repeat. The same bench at tt gave 0.175 ps.

The cheaper deck that replaced it (reltol 1e-3 in the deck, levels sized from the ring's own period, 0.6 us discarded before the first level) still misses at ss_cold. It gave 0.772 ps at ss_cold and 0.196 ps at tt (`signoff sim signoff/frisk_ring.toml linearity --corner CORNER --samples 0`). Once the reference legs were drawn in segments, the same deck gave 0.350 ps at ss_cold and 0.045 ps at tt (`make -j6 linearity-half`, runs linearity.ss_cold and linearity.tt from commit c2fa0cf), so the figure moves by several tenths of a picosecond with small changes of the extracted netlist.

## 2. Cause

The move is in the ring and not in the 30-cycle read of the repeat. The whole nine-level sweep at a 100 ps step (bench linearity_half, 50 cycles a level) gave a second difference of -7.177 ps at ss_cold against -7.557 ps at 200 ps, a move of 0.38 ps, while the span moved by 0.16 ps only. The common shortening of the period by (w*h)^2/12 is too small to bend the curve by that much, so part of the integration error at ss_cold depends on the sensor level. The nonlinearity itself moved by 0.0065 % of span, far inside the 0.05 % that the sweep at half the step must show.

The runs at reltol 1e-3 confirm this and show that the error depends on the solver's tolerance as much as on the step. The table below gives the three periods of the curve at ss_cold from the sign-off deck with the old stimuli at reltol 1e-3 (`signoff sim signoff/frisk_ring.toml linearity --corner ss_cold --samples 0`, with the deck's own reltol removed), as the half-step read less the 200 ps read.

| Level | 200 ps | 100 ps | Change |
|---|---|---|---|
| -2 % | 59971.695 ps | 59969.940 ps | -1.755 ps |
| 0 | 60340.359 ps | 60338.318 ps | -2.041 ps |
| +2 % | 60701.811 ps | 60700.065 ps | -1.746 ps |

The middle level moves 0.29 ps more than the outer two, and the cheaper deck repeats the pattern with 0.38 ps. At tt the three levels move alike to within 0.2 ps. In the cheaper deck's run the two half windows of a read agree to 0.09 ps rms at 200 ps and 0.14 ps rms at 100 ps, so a read's own scatter is about 0.05 to 0.07 ps and cannot make a move of half a picosecond. The second difference at 200 ps went from -7.557 ps at reltol 1e-4 to -7.212 ps at 1e-3, and at 100 ps from -7.177 ps (the whole sweep) to -6.631 ps, so neither step has reached the curve's settled value at ss_cold. The sweep at 150 ps (attempt 3 below) gave -8.333 ps and a nonlinearity of 0.342 %, against -7.136 ps and 0.293 % at 200 ps, so at ss_cold the second difference scatters by about a picosecond with the step and does not converge as the step shrinks from 200 to 75 ps.

## 3. Fix

Four attempts were made, each read at ss_cold, and the table below gives them. Attempts 2 and 3 are hand runs of the cheaper sign-off deck copied from the folder of `signoff sim signoff/frisk_ring.toml linearity --corner ss_cold --samples 0`, run by `ngspice -b run.sp` with the changes given and post-processed by the bench's own procedure with the half-step read set to the same cycle count. CPU is the user time of one run. Attempts 2 and 3 ran side by side, so their CPU figures compare with each other but not with attempt 1. Attempt 4 ran on the design with the trim plates held and the 30-cycle levels, by `signoff sim records/frisk_ring.toml linearity_uniform --corner ss_cold --samples 0` at commit 092aafe, whose deck was the sign-off deck with `.option trtol=1e4`.

| Attempt | Change | Second difference, main / half step | repeat_ps | CPU |
|---|---|---|---|---|
| 1 | Whole sweep at 100 ps beside the sign-off deck, reltol 1e-4 | -7.557 / -7.177 ps | 0.38 (sweep), 0.468 (bench) | 1973 s and 1221 s |
| 2 | Repeat read over the same 50 cycles at both steps | -7.136 / -6.742 ps | 0.394 | 1116 s |
| 3 | As 2, with the main sweep at 150 ps and the repeat at 75 ps | -8.333 / -7.156 ps | 1.177 | 1463 s |
| 4 | Uniform steps: the truncation-error control relaxed so far that it never shortens a step | -7.251 ps (main) | 0.168 | 1005 s |

With the solver's own step placement the held-plate design still missed at ss_cold (0.546 ps in a run of the sign-off deck at commit 8b0ac7e, whose half-step read also failed its 0.5 ps settling check at 0.555 ps). On uniform steps the second difference agrees within 0.17 ps between 200 and 100 ps, because every level now sees the same error from the same steps, and the run costs no more. The sign-off deck and the half-step record therefore run on uniform steps. The nonlinearity read that way is 0.335 % at ss_cold, against 0.288 % with the solver's own steps, a difference of 0.05 % of span.
