# Linearity bench: the probe pause moved into the start

To save CPU, the linearity levels were given 0.15 us of settling in place of 0.3 us, and the period that sizes the levels was probed by a pause at 0.45 us in place of 1.0 us, inside the discarded start. At ss_cold on the branch where it was measured this took the bench from 634 to 587 CPU s with nonlinearity 0.327 % and linearity_repeat 0.072 ps.

Failure: in the clean-clone run of commit b5c8d02, after the bias's lag comparator had been resized, ngspice reported "Too many iterations without convergence" at the pause of 0.45 us at ss_cold, and the run went on at a crawl: it had used 30 CPU minutes after 38 minutes, against about 18 minutes for the whole bench before, and CI was stopped there.

Cause: not separated. The pause now fell in the first half microsecond after the operating point, where the ring and the bias are still settling, and the change of the bias moved that settling.

Fix: the change was reverted (commit dab2dc9). The levels settle 0.3 us again and the period is probed at 1.0 us, as in every earlier sign-off run.
