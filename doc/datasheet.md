# frisk-ring datasheet

## 1. Design

frisk-ring is a resistance-to-frequency front end in SKY130 for the piezoresistive pressure bridge of an industrial transmitter chip. The two piezoresistors, strained alike, are the floating differential load of the sense stage of a three-stage fully differential ring oscillator near 20 MHz. The two reference stages carry res_high_po loads. Every ring node's fixed capacitance is a MIM and, for about 0.45 of it, the gate oxide of a PMOS held in accumulation, because oxide does not follow the MIM's corners of 12 % and its capacitance falls with temperature. The ring's spread over the passives and temperature then stays within what the trim spans. The ring period follows the sensor resistance with a fractional sensitivity near 0.29, so no bridge or instrumentation amplifier is needed.

A sky130_fd_sc_hd__dfxtp_1 flip-flop samples the ring with a 20 MHz reference. Its output (beat) toggles at the difference frequency, so a 1 % change of ring frequency moves the beat by 200 kHz and a counter on the beat reads the sensor. A 6-bit binary-weighted MIM trim array sits on every stage output, and the calibration logic (frisk_cal) searches the code that places the beat in its 100 to 500 kHz window.

The block diagram is shown below.

```
 sense_p  sense_ct  sense_n            (two piezoresistors, 2.25 to 2.75 kOhm each)
    |        |        |
 +--+--------+--------+--+    +-----------------+    +-----------------+
 | sense stage      CMFB |--->| reference       |--->| reference       |--+
 | MIM + trim array      |    | stage 1 + load  |    | stage 2 + load  |  |
 +-----------------------+    | CMFB + trim     |    | CMFB + trim     |  |
    ^   inputs crossed        +-----------------+    +--------+--------+  |
    +---------------------------------------------------------|-----------+
          ^ trim[5:0]                                         v
          |                      frisk_limiter --> D  dfxtp_1  Q --> beat --+
          |                           |                CLK <-- ref_clk     |
          |                           +--> ring_clk                        |
          +-------------- frisk_cal (calibration logic, clocked by ref_clk) <+
 frisk_bias: constant-gm beta multiplier, start-up, vcm 0.9 V, ready --> every block
 start kick: holds reference stage 2 fully differential while en is high and the bias is not ready
 frisk_hold: keeper levels of the trim plates, raised by boost after a code change
```

A switched-out trim bit's bottom plate follows its node through the MIM. Left floating, its negative peaks would fall below vss, where the off switch conducts, and the plate would pump itself up and creep the period, over microseconds at 125 C and about a millisecond at 27 C. Every such plate is therefore held above vss by more than its swing by a keeper, an NMOS follower from vdd whose gate line frisk_hold sets to a holding level while the bit is out and to vss while it is in. A follower alone would charge a released plate with a slow logarithmic tail, so the calibration logic raises the holding level by about 0.4 V (boost) for 150 ns at every code change. The plate lands above the level, and the keeper is then off and balances only the off switch's leakage. The holding level comes from an LVT replica on the bias and is zero while en is low.

The ring, its loads and its three CMFB amplifiers form frisk_core, which is drawn in Magic from the kit's device generators and simulated extracted. The trim arrays, the bias and the limiter are schematics. frisk_cal is synthesisable SystemVerilog and is taken through the kit's stock OpenROAD flow on sky130hd.

## 2. Pins

The analog top cell is frisk_ring (cells/frisk_ring.spice). The table below lists its pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, CMOS, active high |
| trim5 .. trim0 | input | frequency code, CMOS. 63 is the fastest (all trim capacitance out), 0 the slowest, 32 the power-up and untrimmed code |
| boost | input | keeper boost, CMOS, active high. High for 150 ns after every change of the code, and while the block starts |
| sense_p, sense_n, sense_ct | analog | the piezoresistors, sense_p to sense_ct and sense_ct to sense_n |
| ref_clk | input | 20 MHz reference, CMOS |
| ring_clk | output | the ring at CMOS levels |
| beat | output | flip-flop output at the difference frequency |

The calibration logic frisk_cal (rtl/frisk_cal.sv) has the pins below. Its clock is ref_clk. The mixer flip-flop is clocked through its own buffer in frisk_ring and frisk_cal through its own clock tree, so frisk_cal samples beat on the falling edge of clk and finds the beat's rising edges at the next rising edge. The interface holds while the mixer's clock edge lies within 10 ns either way of the clock edge at frisk_cal's clk pin. Both clocks come from one ref_clk net, the mixer's through one clkbuf_2 and frisk_cal's through a tree of a few buffers, so the range is many times any skew between them, and it still leaves about 14 ns of setup and hold on beat at both flow corners (section 6). The flow times ref_clk at a 50 % duty cycle. Each percent of duty error moves the falling edge by 0.5 ns and takes that much from one side of the margin.

| Pin | Direction | Description |
|---|---|---|
| clk | input | ref_clk, 20 MHz |
| reset | input | synchronous reset, active high, starts a search |
| beat | input | frisk_ring's beat |
| trim[5:0] | output | code to frisk_ring's trim5 .. trim0 |
| boost | output | to frisk_ring's boost. High while reset is asserted and for exactly three cycles after the release of reset and after every change of trim, low otherwise |
| lock | output | the search has accepted the code on trim |
| no_lock | output | the search ended without a code, trim returns to 32 |

## 3. Operating conditions

The table below gives the ranges of the specification. The figures of this datasheet were simulated at the points named after the table, not over every point inside these ranges.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Sensor resistance, each leg, at temperature | 2.25 | 2.50 | 2.75 | kOhm |
| Sensor wiring capacitance to vss, each terminal: every figure holds at 0.5 pF only, and the calibration fails with much less or much more | 0.5 | 0.5 | 0.5 | pF |
| Reference clock ref_clk | | 20 | | MHz |
| Load on beat and ring_clk | | 20 | | fF |

Every run here put 0.5 pF from each sensor terminal to vss, and none was made with another value. That capacitance loads the sense stage, so the trim's ends move with it. In the run of section 4 the ends keep little margin: code 63 at 2.75 kOhm ran at 20.83 MHz against 20.6 (trim_top_ss_hot) and code 0 at 2.25 kOhm at 20.14 MHz against 20.4 (trim_bottom_ff_cold). A sensor wired with much less (on the same die) or much more (through pads) can therefore leave the search with no code at the ends of the ranges. How far the capacitance may move has not been run.

The kit characterises its standard cells (the trim decode, the readout buffers and the mixer flip-flop) up to 1.95 V. The range from 1.95 to 1.98 V is simulated on the kit's transistor models, as every other figure here is.

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss transistors, 1.62 V, -40 C, high resistors and MIM) and ff_hot (ff transistors, 1.98 V, 125 C, low resistors and MIM). Rows trim_top_ss_hot and trim_bottom_ff_cold hold the trim's ends at ss_cold's process, passives and supply at 125 C and at ff_hot's at -40 C, where the ring runs slowest and fastest, and row beat_calibrated_ends holds the search on the model at both supplies at each corner's far end of temperature. The crossings where process, supply and passives move against one another were run once outside CI, and the record Crossing runs gives their figures. There the trim's ends were met on the continuous models that every bench uses, but with the oxide spread of the kit's binned models put on the oxide capacitors the trim's ends show that the search fails, finding no code, at ss transistors with the low passives at 1.62 V and -40 C with 2.25 kOhm, nor at ff transistors with the high passives at 1.98 V and 125 C with 2.75 kOhm (section 10). The bias was run with its lumped load at every process, temperature and supply of the table above, and the record Bias ready sweep gives the timing of its ready signal and the margins of its two decisions.

## 4. Electrical characteristics

Each figure below names its source. An extracted figure is a simulation of frisk_core as extracted from its layout, with the bias, the trim arrays, the limiter and the kit cells as schematics. The stage_gain row drives the sense stage's schematic in a fixture of its own. A model figure comes from the real-number model fitted to the extracted core at the same corner.

<!-- results -->
Every figure below is the worst of its row at that corner, mismatch samples included, from the sign-off run of a clean clone of commit f2ac958 with CI=true and an empty HOME, 2026-12-22. A dash marks a corner that the row does not hold, and no value a corner whose bench gave none.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sensitivity | at least 0.25 | 0.292 | 0.3016 | 0.2808 | extracted core |
| sensitivity_mismatch | at least 0.25 | 0.2894 | - | - | extracted core |
| nonlinearity | at most 0.5 % | 0.2955 | 0.3063 | 0.3071 | extracted core |
| nonlinearity_stretch | at most 0.25 %, stretch | 0.2955 | 0.3063 | 0.3071 | extracted core |
| cmfb_phase_margin | at least 55 deg | 73.14 | 76.48 | 70.78 | extracted core |
| startup | at most 2.0 us | 0.4781 | 0.6902 | 0.3366 | extracted core |
| bias_startup | at most 2.0 us | 0.2103 | 0.3336 | 0.1486 | extracted core |
| supply_pushing | at most 2.0 %/V | 0.4872 | 0.1292 | 0.8398 | extracted core |
| supply_current | at most 1.5 mA | 0.6732 | - | - | extracted core |
| trim_span | at least 1.5 | 1.572 | 1.627 | 1.52 | extracted core |
| trim_step | at most 1.0 % | 0.9026 | 0.9851 | 0.8246 | extracted core |
| trim_step_mismatch | at most 1.0 % | 0.9051 | - | - | extracted core |
| beat_typical | at least 100, at most 500 kHz | 277.8 | - | - | extracted core |
| beat_trimmed | at least 100, at most 500 kHz | 274 | 219.8 | 363.6 | extracted core |
| beat_calibrated | at least 100, at most 500 kHz | 470.6 | 484.9 | 474.8 | model, with the logic |
| model_agreement | at most 0.3 % | 0.0933 | 0.0605 | 0.2299 | model against the extracted core |
| logic_bench | at most 0 | 0 | - | - | logic and model, Icarus |
| logic_reset | at most 0 | 0 | - | - | logic, Icarus |
| flow_violations | at most 0 | 0 | - | - | logic, routed |
| flow_slack | at least 0 ns | 0.243 | - | - | logic, routed |
| trim_top_ss_cold | at least 20.6 MHz | - | 21.41 | - | extracted core |
| trim_bottom_ff_hot | at most 20.4 MHz | - | - | 19.62 | extracted core |
| trim_top_ss_hot | at least 20.6 MHz | - | 20.83 | - | extracted core |
| trim_bottom_ff_cold | at most 20.4 MHz | - | - | 20.14 | extracted core |
| beat_calibrated_ends | at least 100, at most 500 kHz | 490.8 | 487.8 | 480.5 | model, with the logic |
| trim_plate_floor | at least 0.1 V | 0.2846 | 0.1654 | 0.4596 | extracted core |
| trim_msb_ratio | at least 1.9, at most 2.1 | 2.005 | - | - | model fitted to the extracted core |
| model_temperature_tt | at most 0.3 % | 0.0933 | - | - | model against the extracted core |
| model_code_step | at most 0.2 cycles | 0.0749 | 0.0629 | 0.1035 | model against the extracted core |
| linearity_repeat | at most 0.3 ps | 0.0784 | 0.1245 | 0.05774 | extracted core |
| stage_gain | at least 2 | 2.871 | 2.638 | 3.198 | schematic |
| sensitivity_code0 | at least 0.25 | 0.2956 | 0.3045 | 0.2842 | extracted core |
| sensitivity_code63 | at least 0.25 | 0.2864 | 0.2951 | 0.2758 | extracted core |
| disabled_current | at most 10 uA, with en and ref_clk low | 0.002153 | 0.0002737 | 1.692 | extracted core |
| disabled_current_tt | at most 1 uA, with en and ref_clk low | 0.002153 | - | - | extracted core |
<!-- end of results -->

In the same run the stretch row's nonlinearity of 0.30 to 0.31 % missed its goal of 0.25 % at every corner (section 10). The rows disabled_current and disabled_current_tt hold with en and ref_clk both low. With en low and ref_clk running, the mixer's clock buffer and the flip-flop's clock still switch at 20 MHz and add their current to the leakage; no run here has measured it. The table below adds figures that no row of the specification holds. They come from the model fitted to the extracted core, in the run of `make model-params` that model/frisk_ring_params.svh names (commit eafe873: fit, held-out points and calibrations), and from the run of `make plots` at commit a53012d (curves), whose parameter sets are the same.

| Figure | Conditions | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Ring frequency | code 32, 2.5 kOhm | 19.55 | 16.83 | 23.04 | MHz | model |
| Ring frequency | code 63, 2.5 kOhm | 25.05 | 22.02 | 28.93 | MHz | model |
| Ring frequency | code 0, 2.5 kOhm | 15.93 | 13.54 | 19.03 | MHz | model |
| Calibrated code | 2.25, 2.5, 2.75 kOhm | 34, 38, 42 | 52, 55, 58 | 7, 13, 17 | | model and logic |
| Calibrated beat | 2.25 to 2.75 kOhm, five sensor values | 419 to 471 | 312 to 485 | 375 to 475 | kHz | model and logic |
| Search time from reset | 2.25 to 2.75 kOhm, five sensor values | 32 to 40 | 18 to 27 | 56 to 67 | us | model and logic |
| Model error at the fit points | 13 points | 0.031 | 0.036 | 0.029 | % | model against extracted |
| Supply term of the model k_v | code 32, 2.5 kOhm, 0.18 V step | -0.47 | -0.15 | -0.60 | %/V | extracted |

## 5. Frequency model

model/frisk_ring_model.sv is a real-number SystemVerilog model of frisk_ring with the pins of section 2, whose sensor, supply and temperature are real inputs. The ring period is the sum of the stages' delays over both half periods,

    T       = 2 ((1 + w(code)) (t_sense + 2 t_ref) + t_fixed)
    t_sense = (a R + b x^2) (1 + tc_s dT + k_s dV),   x = (R / 2.5 kOhm - 1) / 0.1, |x| <= 1
    t_ref   = r rho(temp) / rho(temp_fit) (1 + tc_r dT + k_r dV)
    t_fixed = d (1 + tc_d dT + k_d dV)
    rho     = 1 + 0.824 (514e-6 (temp - 30) + 1.22e-6 (temp - 30)^2)
    w(code) = sum of w_i over the bits i that are 0 (capacitance switched in)

with dT = temp - temp_fit and dV = vdd - vdd_fit. rho is the kit's body coefficients of res_high_po on the body's share of each reference resistor (0.824 of its 1.26 kOhm at the drawn 1.41 x 4.25 um; the kit's heads carry no temperature term). The residuals tc and k are linear terms fitted per corner on the sense, reference and fixed delays. Because the fixed delay is not scaled by the trim, the supply and temperature terms follow the code. Beyond |x| = 1 the bow goes on along its tangent (2 |x| - 1 in place of x^2), so the period stays monotonic in R. Every trim array is scaled with its node's capacitance, so one factor 1 + w(code) serves every stage. The beat is the model's ring sampled by a flip-flop on ref_clk, as in the circuit.

A code change gains the ring j0 + j_r u_r + j_o u_o cycles, spread evenly over t_settle, where u_r is the units switched out by the change and u_o the units out after it: the boost lifts every switched-out plate, and while it lasts the ring runs a few percent fast. A change of the sensor, supply or temperature retimes the edge in progress, as a change of code does.

The model bench (tools/model_bench.tcl) fits the model at each corner to four transient runs of the extracted ring, at 400 ps, one ngspice thread each:
- At the corner's own supply and temperature, 13 points fit a, b, r, d and the six trim weights by least squares (tcllib). They step each trim bit alone from code 63 and take 2.25, 2.5 and 2.75 kOhm at codes 0 and 63 and 2.5 kOhm at code 32, each read over 4 cycles 0.4 us after its change (the logic's hold-off), with the keepers' boost at every change. The same run then steps the supply to a second value and reads three points (2.25 and 2.75 kOhm at code 63, 2.5 kOhm at code 0) that fit k_s, k_r and k_d. The code changes of this run fit j0, j_r, j_o and t_settle.
- A run at a second temperature reads the same three points, which fit tc_s, tc_r and tc_d. It starts from enable, as the product does, and reads 16 cycles, at a 200 ps step below 0 C, where the period at 400 ps jumped by 10 ps from cycle to cycle.
- Held out of every fit: 8 points between 2.25 and 2.75 kOhm and across the codes at the corner's own supply and temperature, then 2 points at a third supply in the same run, and 2 points in a run at a third temperature. The model replays each of these runs in Icarus (the same code, sensor and supply steps at the same times), and its frequency is read in the same windows as the transistors'. model_agreement is the worst of these points. The model's ring cycles from each held-out code change to the middle of that point's read give row model_code_step.

The second and third conditions are given in the table below. Each corner fits the far end of both ranges, so only tt extrapolates, to 0 C, and row model_temperature_tt holds that point at tt alone. At -40 C the tt ring's period at the bench's 400 ps step wanders between two values 7 ps apart, which no read settles (at 200 ps it holds within 1 ps), so tt is not held out there, and its curve below 27 C is the model's extrapolation.

| Corner | Fit at | Second (fitted) | Third (held out) |
|---|---|---|---|
| tt | 1.80 V, 27 C | 1.98 V, 125 C | 1.62 V, 0 C |
| ss_cold | 1.62 V, -40 C | 1.98 V, 125 C | 1.80 V, 27 C |
| ff_hot | 1.98 V, 125 C | 1.62 V, -40 C | 1.80 V, 27 C |

The table below gives the fitted parameters, from the run of `make model-params` named in model/frisk_ring_params.svh.

| Parameter | Meaning | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| vdd_fit, temp_fit | fit conditions | 1.80, 27 | 1.62, -40 | 1.98, 125 | V, C |
| a | sense stage delay per sensor resistance | 2.2965 | 2.6928 | 1.9135 | ns/kOhm |
| b | sense stage bow at +-10 % | -0.0232 | -0.0263 | -0.0198 | ns |
| r | reference stage delay | 6.3241 | 7.0926 | 5.5470 | ns |
| d | delay that no capacitance sets | 1.5691 | 1.7930 | 1.4070 | ns |
| w_0 .. w_5 | trim weights, share of a node's capacitance | 0.0099 .. 0.3161 | 0.0108 .. 0.3461 | 0.0090 .. 0.2879 |  |
| sum of w_i | code 0 against code 63 | 0.6213 | 0.6803 | 0.5659 |  |
| tc_s, tc_r, tc_d | temperature residuals of the sense, reference and fixed delays | 262, -253, -668 | 259, -238, -502 | 244, -263, -574 | ppm/K |
| k_s, k_r, k_d | supply residuals of the sense, reference and fixed delays | -0.79, 2.27, -12.94 | -0.64, 1.66, -12.22 | 2.03, 0.67, -5.56 | %/V |
| j0, j_r, j_o | cycles gained at a code change, and a unit switched out or left out | 0.0224, 0.0051, 0.0010 | 0.0351, 0.0047, 0.0012 | 0.0264, 0.0043, 0.0007 | cycles |
| t_settle | time over which a change's cycles are gained | 174 | 202 | 165 | ns |

## 6. Calibration

frisk_cal steps the trim from the top of its range downward until the beat enters its window, and then holds the code. The ring must start above the reference, because the flip-flop gives only the magnitude of the difference. The window is 40 to 200 reference cycles of beat period (500 to 100 kHz), with one cycle of margin at each end. A step of at most 1 % (200 kHz of beat) cannot jump the 400 kHz window.

The sequence runs as follows:
1. The system holds reset while en rises and the ring starts (start-up within 0.69 us at every corner, section 4).
2. At the first clock edge with reset low the code is 63. boost is high while reset is asserted and for exactly three ref_clk cycles (150 ns) after the release of reset and after every change of trim. It rises on the same clock edge as the new code and falls five cycles before the 8-cycle hold-off ends, so it is low through every counted beat period. Every beat edge in the first 8 cycles after a code change is ignored, and so is the first edge after that, because a trim switch jumps the beat's phase and its first period is disturbed.
3. The beat period is counted from that edge to the next rising edge, and judged as in the table below.
4. The search ends with lock asserted and the code held on trim, or with no_lock asserted and trim back at 32, the untrimmed code. Both flags stay until the next reset.

The table below gives the judgement of each counted period.

| Beat period (cycles of ref_clk) | Reading | Action |
|---|---|---|
| 40 or less | faster than the window | the next code down. At code 0, no-lock |
| 41 to 199 | inside the window | the first reading is counted again. The second accepts the code (lock), except at code 63 or just after a slow or missing beat, which end in no-lock |
| 200 or more | slower than the window | one code down, once. If that code does not read faster than the window, no-lock. At code 0, no-lock |
| no edge within 256 cycles | missing | as slower than the window |

A search whose first code already lies inside the window ends in no-lock, because such a ring can't be told from one below the reference. So does a search that passes code 0, and one whose beat is slow or missing (an open sensor stops the ring). Near 30 MHz, which a search at ff_hot with a low sensor resistance passes, the sampled beat can hold for about 100 cycles when the limiter's duty cycle is off 50 %. The two-period rule and the second chance after a slow reading keep such a code from being accepted or from ending the search (design review, R2-1).

A code costs the hold-off, up to one beat period before the first counted edge, and one period, so about 90 cycles while the beat is fast, and the accepted code costs three periods. A search from code 63 to code 0 therefore takes at most about 6,200 cycles (310 us). The model bench measures the search on the model at each corner, and these searches took 32 to 40 us at tt, 18 to 27 us at ss_cold and 56 to 67 us at ff_hot (section 4). The same bench runs the search at both supplies at each corner's far end of temperature, on the same fit (row beat_calibrated_ends). The record Calibration logic on the transistor ring runs frisk_cal in Icarus through ngspice's d_cosim against the whole block on transistors, at tt with 2.5 kOhm and at ff_hot with 2.25 kOhm, and compares its search code by code with the model's at the same points.

frisk_cal has 25 flip-flops, one of them on the falling edge of clk for beat and three for boost. The table below gives its stock-flow figures as the flow bench prints them, from the run of `signoff sim signoff/frisk_ring.toml flow --corner tt --samples 0` at commit 37c038a. The beat input is timed with its mixer's clock 10 ns late for setup and 10 ns early for hold, and its setup path is the worst of the block.

| Figure | Value |
|---|---|
| Cells, fill, tap and decap cells left out | 164 |
| Area of those cells | 1,448 um2 |
| Die | 4,219 um2 |
| Routing and antenna violations | 0 |
| Worst setup slack, slow and fast corners, 5 % derate | 13.96 ns, 14.00 ns |
| Worst hold slack, slow and fast corners, 5 % derate | 0.914 ns, 0.243 ns |
| Setup slack of beat, slow and fast corners | 13.96 ns, 14.00 ns |
| Hold slack of beat, slow and fast corners | 14.81 ns, 14.97 ns |

## 7. Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the ring's noise is an estimate. The sense stage's output noise from .noise of its schematic fixture, at its bias point, is turned into timing jitter by the slope of the ring's differential at its zero crossings, read from a transient of the extracted ring. Every crossing is taken to carry that noise, uncorrelated with the others. The record Ring noise estimate gives the method, its assumptions and every figure of these runs.

The table below gives the estimate, from the runs of `make -j2 noise` at commit 8b04f61.

| Figure (estimate) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Sense stage output noise, 1 kHz to 10 GHz | 183 | 145 | 237 | uV rms |
| Period jitter | 20.9 | 24.6 | 16.4 | ps rms |
| Phase noise at 1 MHz offset | -114.8 | -115.6 | -114.4 | dBc/Hz |
| Sensor resolution over a 1 ms beat count | 10.1 | 10.9 | 8.7 | ppm of R |

The input pair gives 51 to 62 % of the output noise power and the sensor legs 10 to 13 %. The resolution covers the ring alone, without the count's quantization or the reference's jitter.

## 8. Area

The drawn core's area comes from the sign-off run of its own configuration in the clean-clone run of commit f2ac958, with the ring nodes' oxide capacitors drawn. The other analog blocks are schematics, and their areas are estimates by tools/area_estimate.tcl, which sums the drawn area of each block's kit devices (MOS gate, resistor body, MIM plate) and scales it by the drawn core's ratio of cell area to device area. The estimates use the ratio of the core before the oxide capacitors (2.77, commit 5b9ed16). The logic's area is its cells' area from the stock flow (section 6). The table below gives each.

| Block | Area (um2) | Source |
|---|---|---|
| frisk_core (stages, loads, CMFB, kick) | 32,581 | drawn, sign-off run |
| frisk_trim, six arrays, keepers included | 23,150 | estimate |
| frisk_hold | 150 | estimate |
| frisk_bias | 2,750 | estimate |
| frisk_limiter | 250 | estimate |
| Readout and decode cells (mixer flip-flop, three buffers, six inverters) | 56 | standard-cell areas |
| frisk_ring, total | about 58,900 | drawn and estimates |
| frisk_cal | 1,448 (die 4,219) | stock flow |

## 9. Typical curves

The curves below are drawn by tools/datasheet_plots.tcl (`make plots PLOT_RUN=build/model`) from the model's committed parameter sets, with the calibration logic in Icarus, at commit a53012d. The transistor points on the temperature curves are the model bench's, from the run of `make model-params` at commit eafe873. The frequency against the sensor resistance at code 32 is shown first. Its slope is the sensitivity, about 0.29 of the frequency per unit of dR/R.

![Frequency against sensor resistance](frequency_vs_resistance.png)

The frequency against the trim code at 2.5 kOhm, with the reference and the beat window, is shown below. The search starts at code 63, above the window at every corner, and code 0 lies below it.

![Frequency against trim code](frequency_vs_code.png)

The frequency against temperature at 2.5 kOhm and codes 0 and 32, at each corner's own supply, is shown below with the extracted ring's points at the fit temperature and at the second or third temperature of the model bench. From -40 to 125 C the ring slows by 0.015 to 0.018 % a kelvin on average at every corner. The reference resistors' body sets the slope, and the oxide capacitance, which falls with temperature, offsets about a quarter of it.

![Frequency against temperature](frequency_vs_temperature.png)

The beat after calibration against the sensor resistance, in steps of 10 Ohm, is shown below at tt, ss_cold and ff_hot, each at its own supply and temperature. Every search at these three corners locked, and every beat lies inside the window. Row beat_calibrated_ends runs the same searches at both supplies at each corner's far end of temperature, and all of them locked too (section 4). No search was run at the crossings of the record Crossing runs, whose trim ends are met on the continuous models. With the oxide spread of the kit's binned models, those trim ends show that the search fails, finding no code, at ss transistors with the low passives at -40 C and at ff transistors with the high passives at 125 C (section 10).

![Beat after calibration](beat_calibrated.png)

The drawn core, as generated by layout/frisk_core_png.tcl, is shown below.

![frisk_core layout](frisk_core_layout.png)

## 10. Open items

Every row still missed, and every part not built, stands in signoff/pending with its reason, and CI prints that list. When this datasheet was written it held these items:

- nonlinearity_stretch, a stretch row that gates nothing, missed at every corner (0.30 to 0.31 % against 0.25 % in the run of section 4). One attempt with a lighter sense stage is recorded (note on the stretch nonlinearity).
- A signed beat and a tracking mode (R4-8, P4-2).
- The CPU of CI: the run of section 4 took 11,706 CPU seconds, and a later clean-clone run of commit e0b0e2b with the same benches took 13,113, against the 12,000 that CI may take (and 11,500 asked before the signed beat).
- The passive crossings under the oxide spread of the kit's binned models. The continuous models that every bench uses give the oxide capacitors no process corner. With the binned models' spread put on their widths, the search finds no code at ss transistors with the low passives at -40 C and 2.25 kOhm, nor at ff transistors with the high passives at 125 C and 2.75 kOhm (record Crossing runs, section 4).
