# frisk-ring

frisk-ring is a resistance-to-frequency front end in SKY130 for the piezoresistive pressure bridge of an industrial transmitter chip. The two piezoresistors, strained alike, are the floating differential load of one stage of a three-stage fully differential ring oscillator near 20 MHz, so the period follows the sensor resistance with a fractional sensitivity near 0.27 and no bridge or instrumentation amplifier is needed. A flip-flop samples the ring with a 20 MHz reference, and its output toggles at the difference frequency (the beat), which a counter reads. A 6-bit MIM trim on every stage output places the beat in its 100 to 500 kHz window.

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
 start kick: holds reference stage 2 fully differential until the bias is ready
```

## 2. Pins

The top cell is frisk_ring (cells/frisk_ring.spice). The table below lists its pins.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, CMOS, active high |
| trim5 .. trim0 | input | frequency code, CMOS. 63 is the fastest (all trim capacitance out), 0 the slowest, 32 the power-up and untrimmed code |
| sense_p, sense_n, sense_ct | analog | the piezoresistors, sense_p to sense_ct and sense_ct to sense_n |
| ref_clk | input | 20 MHz reference, CMOS |
| ring_clk | output | the ring at CMOS levels |
| beat | output | flip-flop output at the difference frequency |

## 3. Results

<!-- results -->
<!-- end of results -->

## 4. Use

Two commands run the project on a fresh machine with the tools below:

    make whole      # the whole block at tt with code 36, printing its beat
    make test       # the measurement tests, then signoff run on every configuration

`make typical`, `make slow` and `make fast` run every bench at one corner without mismatch, and `make pending` prints the open items.

The project needs these tools on the machine:
- `signoff`, the sign-off command. It runs the benches at every corner and with mismatch, and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- tclsh 8.6 with tcltest, for the measurement code and its tests. `.ci/run` installs it and make from Debian's packages.

## 5. Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: frisk_stage, frisk_load, frisk_cmfb, frisk_trim, frisk_bias, frisk_limiter, and the parents frisk_core and frisk_ring |
| benches/ | one ngspice deck a figure family, and the common testbench frisk_tb.spice |
| tools/ | the frequency and nonlinearity measurement (measure.tcl), the bench post-processing (ringpost.tcl), the cmfb loop-gain bench and the trim code schedule |
| tests/ | measurement tests (tclsh tests/all.tcl), their cases, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, and one note for each design failure met |
