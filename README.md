# frisk-ring

frisk-ring is a resistance-to-frequency front end in SKY130 for the piezoresistive pressure bridge of an industrial transmitter chip. The two piezoresistors, strained alike, are the floating differential load of one stage of a three-stage fully differential ring oscillator near 20 MHz, so the period follows the sensor resistance with a fractional sensitivity near 0.29 and no bridge or instrumentation amplifier is needed. A flip-flop samples the ring with a 20 MHz reference, and its output toggles at the difference frequency (the beat), which a counter reads. A 6-bit MIM trim on every stage output places the beat in its 100 to 500 kHz window, and a keeper holds every switched-out trim plate above ground so that the period does not creep.

## 1. Block diagram

```
 sense_p  sense_ct  sense_n            (two piezoresistors, 2.25 to 2.75 kOhm each)
    |        |        |
 +--+--------+--------+--+    +-----------------+    +-----------------+
 | sense stage      CMFB |--->| reference       |--->| reference       |--+
 | MIM + trim array      |    | stage 1 + load  |    | stage 2 + load  |  |
 +-----------------------+    | CMFB + trim     |    | CMFB + trim     |  |
    ^   inputs crossed        +-----------------+    +--------+--------+  |
    +---------------------------------------------------------|-----------+
                                                              v
                                 frisk_limiter --> D  dfxtp_1  Q --> beat
                                      |                CLK <-- ref_clk
                                      +--> ring_clk
 frisk_bias: constant-gm beta multiplier, start-up, vcm 0.9 V, ready --> every block
 start kick: holds reference stage 2 fully differential while en is high and the bias is not ready
 frisk_hold: keeper levels of the trim plates, raised by boost for 150 ns after a code change
```

## 2. Pins

The top cell is frisk_ring (cells/frisk_ring.spice). The table below lists its pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, CMOS, active high |
| trim5 .. trim0 | input | frequency code, CMOS. 63 is the fastest (all trim capacitance out), 0 the slowest, 32 the power-up and untrimmed code |
| boost | input | keeper boost, CMOS, active high. Held high for 150 ns after every change of the code, and while the block starts, so that every released trim plate is charged above its keeper's level |
| sense_p, sense_n, sense_ct | analog | the piezoresistors, sense_p to sense_ct and sense_ct to sense_n |
| ref_clk | input | 20 MHz reference, CMOS |
| ring_clk | output | the ring at CMOS levels |
| beat | output | flip-flop output at the difference frequency |

## 3. Results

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

In that run every bench simulated frisk_core as extracted from its layout with the fingers merged and the doubled MIM plate overlap removed, with the bias, the trim arrays and their keepers, the limiter and the kit cells as schematics. The stage-gain row drives the sense stage's schematic in a fixture of its own. The model rows come from the real-number model that the model bench fits to the extracted ring at each corner over sensor, code, supply and temperature, checked at a held-out third supply and temperature and at held-out code changes, and beat_calibrated runs the calibration logic on that model at 2.25, 2.30, 2.50, 2.70 and 2.75 kOhm, beat_calibrated_ends the same at both supplies at each corner's far end of temperature. The logic rows come from its testbench in Icarus and from the stock OpenROAD flow on sky130hd. Both configurations ended in SIGNOFF PASS: the front end met every row of the specification and of the project at every corner, the stretch row aside, and the drawn core passed DRC, LVS, its layout fault and its sensitivity row with an area of 32,581 um2. All six planted faults were caught. The stretch row nonlinearity_stretch (0.25 %) is missed at every corner and gates nothing. The whole of `.ci/run` took 27 min 52 s on 8 cores and 11,706 CPU seconds (11,636 s user and 70 s system). A later clean-clone run of commit e0b0e2b, which changed only tests and documents, also ended in SIGNOFF PASS for both configurations but took 31 min 0 s and 13,113 CPU seconds: every bench took about a seventh longer on the same work. So CI does not hold the 12,000 CPU seconds that it may take, and the item stands in signoff/pending. The items still open, with their reasons, are in signoff/pending, and each design failure met so far has a note under doc/notes. The datasheet (doc/datasheet.md) carries the same table with the model's curves, the calibration sequence, the noise estimate and the area.

## 4. Drawn core

frisk_core (the three stages, the two reference loads, the sense nodes' MIMs and oxide capacitors, the three CMFB amplifiers and the start kick, gated by en) is drawn by a short Magic script, layout/frisk_core.tcl, from the kit's device generators. Each input pair is common-centroid (ABBA with dummies), the CMFB pairs and the PMOS loads are interleaved with dummies, each reference load's two legs are split into two segments drawn ABBA between dummy segments, and the three stages are drawn alike. Each ring node has a slot above its stage holding its MIM and, above it in the slot, its oxide capacitor, a PMOS in accumulation whose well and guard ring sit at vss. The two slots of a stage are drawn alike. Every port and the centre taps ct1 and ct2 are labelled on metal. The picture below was generated by layout/frisk_core_png.tcl.

![frisk_core layout](doc/frisk_core_layout.png)

The layout draws every finger as a transistor of its own, which doubles the simulation time of the extracted core. `make extract` therefore extracts the core with `signoff extract` and merges the parallel fingers of each device into one device of m fingers with tools/merge_fingers.tcl, dropping the shorted dummies. The same step removes the metal4 over metal3 overlap that the extraction counts under each MIM's top plate beside the MIM device (the kit's area coefficient times the drawn area), and keeps every other extracted capacitance. Both configurations simulate that netlist, and signoff checks that it matches the schematic. The trim arrays, the bias and the limiter stay schematics.

## 5. Use

Two commands run the project on a fresh machine with the tools below:

    make whole      # the whole block at tt with code 37, printing its beat
    make test       # the measurement tests, then signoff run on every configuration

`make typical`, `make slow` and `make fast` run every bench at one corner without mismatch, `make layout` and `make extract` build the drawn core into build/, and `make pending` prints the open items. `make model` fits the real-number model at tt and runs the calibration logic on it, `make logic` runs the logic's testbench and reset test, and `make flow` takes the logic through the stock OpenROAD flow. `make model-params` fits the model at the three corners again and writes the parameter sets that the logic testbench and the datasheet's curves read, and `make plots` draws those curves. `make crossings`, `make cmfb-step`, `make kick-disabled`, `make linearity-half`, `make noise`, `make mim-overlap`, `make release`, `make floating-plates`, `make bias-ready` and `make cosim` make the runs recorded outside CI. `make -j2 cosim` runs the calibration logic in Icarus through ngspice's d_cosim against the whole block at tt and ff_hot, beside the model's search, and writes the record Calibration logic on the transistor ring.

The datasheet is doc/datasheet.md.

The project needs these tools on the machine:
- `signoff`, the sign-off command. It runs the benches at every corner and with mismatch, and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Magic 8.3, for the drawn core.
- Icarus Verilog 13 (iverilog and vvp), for the model and the calibration logic.
- Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), for the stock flow of the logic.
- tclsh 8.6 with tcltest and tcllib, for the measurement code, its tests, the model's least-squares fit and the README table. `.ci/run` installs tclsh, tcllib and make from Debian's packages.
- gnuplot, for `make plots` only (Debian's gnuplot-nox). CI does not draw the curves.

## 6. Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: frisk_stage, frisk_load, frisk_cmfb, frisk_trim, frisk_hold, frisk_bias, frisk_limiter, and the parents frisk_core and frisk_ring |
| layout/ | the Magic script of the drawn core and its picture script |
| model/ | the real-number SystemVerilog model of frisk_ring and its fitted parameter sets |
| rtl/ | the calibration logic (frisk_cal) |
| flow/ | the stock-flow configuration and constraints of the calibration logic |
| benches/ | one ngspice deck a figure family, the common testbench frisk_tb.spice, the sense stage fixture stage_fixture.spice, the lumped next stages of the bias decks bias_load.spice, the model's and the logic's testbenches, and the co-simulation's wrapper of the logic |
| tools/ | the frequency and nonlinearity measurement (measure.tcl), the bench post-processing (ringpost.tcl), the cmfb, model, logic and flow benches, the finger merge of the extracted core, the area estimate, the datasheet's curves and the co-simulation record |
| tests/ | tests of the measurement, the bench post-processing, the README table and the co-simulation record's reading (tclsh tests/all.tcl), their cases, and the planted faults |
| signoff/ | the two sign-off configurations (the front end and the drawn core), the locked limits and the pending list |
| doc/ | design review, the records made outside CI, and one note for each design failure met |
