# Model bow outside the fitted range

With the first fitted parameter sets, 19 cases of the logic bench failed with "no sense_kohm places the ring at the case's frequency". These cases set a ring at 20.05, 19.7, 21, 20.5 or 30 MHz at a given code by bisection on the sensor resistance between 0.1 and 100 kOhm.

Cause: the sense stage's bow is fitted as b x^2, with x the sensor's relative change in units of 10 %, and b came out negative at every corner (-0.017 to -0.026 ns). Far outside 2.25 to 2.75 kOhm the negative square took over the linear term, so the period fell again with rising resistance and the bisection found no single crossing.

Fix: beyond x = +-1 the bow goes on along its tangent at the edge (2 |x| - 1), so the period is monotonic in the sensor at any resistance. Inside the fitted range the model is unchanged. The logic bench passes every case with the fitted sets.
