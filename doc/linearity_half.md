# Linearity at half the time step

The period of the ring is read at nine sensor levels from -2 to +2 % of 2.5 kOhm at code 32, and its nonlinearity is the worst residual to the least-squares line of period against resistance, as a share of the span. The sign-off bench (linearity) integrates at a 200 ps step. Trapezoidal integration shortens every period by about (w*h)^2/12, which is common to the nine points and falls into the fitted line, so the whole sweep is run once more at a 100 ps step outside CI (bench linearity_half). The two nonlinearity figures must agree within 0.05 % of span.

## 1. Runs

Both benches read 50 cycles at each level after the settling time and apply the settling check of the measurement code (the two half windows of a read must agree within 0.5 ps). They simulate the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch. The records configuration (records/frisk_ring.toml) carries the sign-off deck and post-processing of the linearity bench unchanged and gives both benches 90 minutes, because a run of the whole sweep at half the step takes 30 to 35 minutes of CPU. The runs were made by `make -j3 linearity-half` from commit 116ff86.

Both decks have changed since these runs. They now set reltol 1e-3 themselves, step the sensor while the transient is paused, size each level from the period read on the first, and discard 0.6 us before the first level (note: Second difference of the period moves with the time step at ss_cold). The tables below are from commit 116ff86 and have not been made again with the new decks.

The table below gives the commands.

| Bench | Step | Command |
|---|---|---|
| linearity_half | 100 ps | `signoff sim records/frisk_ring.toml linearity_half --corner CORNER --samples 0` |
| linearity | 200 ps | `signoff sim records/frisk_ring.toml linearity --corner CORNER --samples 0` |

## 2. Results

The table below gives the figures of both benches. The difference is the half-step figure less the sign-off one, in % of span.

| Corner | nonlinearity_pct, 100 ps | nonlinearity_pct, 200 ps | Difference | span_ps, 100 / 200 ps | curve_ps, 100 / 200 ps | Agreement |
|---|---|---|---|---|---|---|
| tt | 0.3200 | 0.3119 | +0.0081 | 593.29 / 593.64 | -6.260 / -6.161 | within 0.05 % |
| ss_cold | 0.2974 | 0.2909 | +0.0065 | 730.25 / 730.42 | -7.177 / -7.557 | within 0.05 % |
| ff_hot | failed its settling check | not run | - | - | - | not shown |

At tt and ss_cold the two figures agree to better than a sixth of the 0.05 % tolerance, and both stay under the specification's 0.5 % limit and above its 0.25 % stretch goal. The half step lengthens the span by 0.35 ps at tt and 0.16 ps at ss_cold, as the common shortening of the period predicts, and moves the curve's second difference by 0.10 and 0.38 ps.

The sign-off bench also printed its own repeat of the second difference at half the step over 30 cycles (repeat_ps), 0.175 ps at tt and 0.468 ps at ss_cold. The ss_cold figure is over the 0.3 ps of the project's row linearity_repeat.

At ff_hot the half-step sweep failed the settling check of its first level (-2 %): the two half windows of the read gave periods of 41.77450 and 41.77763 ns, 3.137 ps apart against the limit of 0.5 ps, so the bench printed no figure. This is the drift of the floating trim plates at 125 C (see the note on the floating trim plates), and the pending list reports the same failure of the sign-off bench at ff_hot. The sign-off bench was not run at ff_hot for lack of time, so no agreement is shown at that corner.

## 3. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Corner | linearity_half | linearity |
|---|---|---|
| tt | 1908 s | 1572 s |
| ss_cold | 1973 s | 1221 s |
| ff_hot | 2063 s (failed) | not run |
