# Extra beat edge after a phase jump

With the model's trim phase jump set to 0.7 of a ring period, the logic bench's case dr8_21m_jump70 locked at code 59 instead of 60. At code 62 the logic read a period of 14 cycles where the beat's true period is about 22.

Cause: the code changes one cycle after a beat edge, while the beat is high. A jump of 0.7 of a cycle moves the beat's phase back through its low half, so the flip-flop reads one low sample and the beat rises again two cycles after the change. That edge was the ignored one, and the next true edge closed a count of part of a period, which read faster than the window and took an extra step. The case passed before only because the model dropped a jump that arrived during the ring's high half, and the model now adds it to whichever half starts next.

Fix: frisk_cal ignores every beat edge in the first 8 cycles (400 ns) after a code change or reset, and then ignores the first edge as before. Both jump cases lock at code 60, and a version that counts from the code change fails five cases of the logic bench.
