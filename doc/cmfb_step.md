# Common-mode step on the CMFB inputs

Each stage of the ring has its own common-mode loop: the centre tap of its load drives one input of a diode-loaded CMFB amplifier, vcm the other, and the amplifier's diode output sets the gates of the stage's PMOS loads. The cmfb bench shows the small-signal phase margin of each loop. This record shows the same loops in the time domain: a 50 mV step is placed in series with one stage's CMFB input, between its centre tap and the input device's gate, and the centre tap is watched as the loop takes it back.

## 1. Bench

The step mode of the cmfb bench (`tclsh tools/cmfb_bench.tcl step`) opens the core that signoff gives at each CMFB input gate, as the loop-gain mode does, and places a voltage source of 0 V stepping to 50 mV in 1 ns at 50 ns there. The other two loops stay closed, and one transient of 350 ns is run for each stage, at 2.5 kOhm. The code is set as in the ring benches. The operating point is found at code 0, code 32 is set at 10 ns and the keeper boost is held high from 11 to 160 ns, so the step lands while the boost is still high. The ring must stay at its balanced point, so each stage's two outputs are held together through 1 Ohm. That resistor carries no current in common mode, and without it the step, through the small asymmetry of the extracted layout, starts the ring within about 150 ns.

The figures are read from each stepped tap against its mean over the 50 ns before the step and its mean over the last 100 ns. The settling time is the last time the tap lies outside a band of 1 % of the step (0.5 mV). A tap that overshoots crosses its final level once, and it is said to ring when it crosses back by more than the band. The run fails if the ring starts more than 1 mV off its balanced point or leaves it by more than 10 mV, or if a tap has not settled 100 ns before the end.

The runs simulate the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch. `make -j2 cmfb-step` made the three runs from commit 4048755 and then drew the picture of section 3.

The table below gives the command of each run.

| Corner | Command |
|---|---|
| tt | `signoff sim records/frisk_ring.toml cmfb_step --corner tt --samples 0` |
| ss_cold | `signoff sim records/frisk_ring.toml cmfb_step --corner ss_cold --samples 0` |
| ff_hot | `signoff sim records/frisk_ring.toml cmfb_step --corner ff_hot --samples 0` |

## 2. Results

Every run passed. Each started at its balanced point (0.0000 mV across the three stages) and stayed within 0.0001 mV of it (ring_mv). The table below gives each stepped tap's level at the operating point, its change as the bench reads it, its final level against the operating point, its overshoot as a share of the change, its settling time after the step, and the number of times it crossed its final level by more than the band. The column against the operating point is read from the same runs' waveforms (step0.txt to step2.txt).

| Corner | Stage | Tap at the operating point | Change | Final against the operating point | Overshoot | Settling time | Crossings | Rings |
|---|---|---|---|---|---|---|---|---|
| tt | sense (sense_ct) | 0.8489 V | -61.09 mV | -49.32 mV | 0.73 % | 116.8 ns | 0 | no |
| tt | reference 1 (ct1) | 0.8489 V | -61.19 mV | -49.33 mV | 0.49 % | 126.3 ns | 0 | no |
| tt | reference 2 (ct2) | 0.8489 V | -61.19 mV | -49.33 mV | 0.64 % | 123.8 ns | 0 | no |
| ss_cold | sense (sense_ct) | 0.8543 V | -53.45 mV | -49.31 mV | 0.75 % | 125.4 ns | 0 | no |
| ss_cold | reference 1 (ct1) | 0.8543 V | -52.93 mV | -49.32 mV | 0.35 % | 143.1 ns | 0 | no |
| ss_cold | reference 2 (ct2) | 0.8543 V | -52.96 mV | -49.35 mV | 0.54 % | 138.7 ns | 0 | no |
| ff_hot | sense (sense_ct) | 0.8683 V | -66.07 mV | -49.26 mV | 0.64 % | 114.1 ns | 0 | no |
| ff_hot | reference 1 (ct1) | 0.8683 V | -67.62 mV | -49.26 mV | 0.47 % | 120.2 ns | 0 | no |
| ff_hot | reference 2 (ct2) | 0.8686 V | -67.55 mV | -49.24 mV | 0.55 % | 119.0 ns | 0 | no |

The code change at 10 ns lifts every tap by 17 to 34 mV, and at 50 ns the taps are still 15 to 22 mV above their operating point (at ss_cold they are still rising). The change that the bench reads against the 50 ns before the step therefore holds part of that disturbance, and at 52.9 to 67.6 mV it is larger than the step. Against the operating point each stepped tap moves by 49.24 to 49.35 mV, 98.5 to 98.7 % of the step, which is LG/(1+LG) for a DC loop gain of 65 to 76. The code itself moves the taps little: the tap that the stepped stage does not drive ends within 0.2 mV of its operating point, and the tap of the next stage in the ring, whose input pair the stepped stage drives, ends 1.4 to 1.5 mV above it.

No tap crosses back through its final level, so none of the loops rings at any of the three corners. The settling times and the overshoots no longer time the loop alone. Between the step and the fall of the boost at 160 ns every stepped tap approaches its final level from one side, and at 160 ns it still lies 1.0 to 4.5 mV beyond it on the tail of the code change, as the taps that are not stepped do (0.6 to 3.4 mV). Each stepped tap leaves its band for the last time 4 to 33 ns after the boost falls, which sets the settling times of 114 to 143 ns. Its overshoot of 0.19 to 0.45 mV (0.35 to 0.75 %) comes 24 to 73 ns after the boost falls, so it is the response to the boost's fall and not to the step. A step placed after the boost has fallen and the taps have settled would time the loops on their own.

## 3. Picture

The picture below shows the three taps at tt, each in the run that steps its own stage, as the change from its level at the step (50 ns), from 30 to 350 ns. The grid is 50 ns by 10 mV, from +10 mV at the top to -80 mV, and the darker line, second from the top, is no change. Before the step the taps are still falling back from the code change, and the small fall near 160 ns is the end of the boost. The sense stage is blue (drawn widest), reference stage 1 red and reference stage 2 green (narrowest). The picture was generated by tools/cmfb_step_png.tcl from the tt run.

![Common-mode step at tt](cmfb_step.png)

## 4. CPU

The three runs took 91 s (tt), 91 s (ss_cold) and 92 s (ff_hot) of CPU, user and system, from the make target's logs.
