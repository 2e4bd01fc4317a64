# Linearity bench: the probe pause moved into the start

To save CPU, the linearity levels were given 0.15 us of settling in place of 0.3 us, and the period that sizes the levels was probed by a pause at 0.45 us in place of 1.0 us, inside the discarded start. At ss_cold on the branch where it was measured this took the bench from 634 to 587 CPU s with nonlinearity 0.327 % and linearity_repeat 0.072 ps.

Failure: in the clean-clone run of commit b5c8d02, after the bias's lag comparator had been resized, the run at ss_cold crawled after that pause: it had reached only its second sensor level (2.5 us) after 38 minutes and 30 CPU minutes, against about 18 minutes for the whole bench before, and CI was stopped there. ngspice prints "Too many iterations without convergence" at a pause in every linearity run, the reverted deck too, so that message alone does not mark the failure.

Cause: not separated. The pause now fell in the first half microsecond after the operating point, where the ring and the bias are still settling, and the change of the bias moved that settling.

Fix: the change was reverted (commit dab2dc9; its message gives the message above as the cause, which it is not shown to be). The levels settle 0.3 us again and the period is probed at 1.0 us, as in every earlier sign-off run, and the run at ss_cold reached its fourth level (7 us) in 7 minutes in the next clean-clone run.
