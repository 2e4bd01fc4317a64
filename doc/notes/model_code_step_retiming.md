# Model code step: the half in progress and a zero-time loop

The first model with a fitted code step missed the held-out code changes by up to 0.24 ring cycles at tt, with the step's own fit within 0.07 cycles.

Cause: the model set each half period at its start, so a code change that came during a half left that half at the old period. A change from code 5 to 58 moves the period from about 64 to 45 ns, which is up to 0.15 cycles in the half in progress.

Fix: the ring runs each half off as a share of a cycle at the present period, and every change of code, sensor, supply or temperature retimes the edge in progress. The held-out changes then agree within 0.07 to 0.08 cycles (row model_code_step).

The first version of that loop hung in Icarus at ff_hot and took 23 GB: when the end of a change's settling fell less than 1 fs ahead, the wait rounded to zero time and the loop never advanced. Settling now ends 1 fs early, and a half ends once less than 10 fs of it is left, both at the timescale's resolution.
