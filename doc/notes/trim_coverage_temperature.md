# Trim coverage lost at the far end of temperature

## 1. Failure

The calibration found no code at slow transistors with the high passives at 125 C, nor at fast transistors with the low passives at -40 C. The trim_ends bench read the figures below on the extracted core of commit 20e92d8 (`signoff sim records/frisk_ring.toml trim_ends --corner CORNER --samples 0`).

| Condition | Corner in records/frisk_ring.toml | Code 63, 2.75 kOhm | Code 0, 2.25 kOhm | Need |
|---|---|---|---|---|
| ss, high passives, 1.62 V, 125 C | pvt_ss_hot_low | 20.112 MHz | 13.232 MHz | code 63 above 20.6 MHz |
| ff, low passives, 1.98 V, -40 C | pvt_ff_cold_high | 30.657 MHz | 20.874 MHz | code 0 below 20.4 MHz |
| ss, low passives, 1.62 V, -40 C | ss_cold_low_passives | 31.062 MHz | 21.182 MHz | code 0 below 20.4 MHz |
| ff, high passives, 1.98 V, 125 C | ff_hot_high_passives | 19.952 MHz | 13.091 MHz | code 63 above 20.6 MHz |

On the model with frisk_cal, the ss_cold parameter set at 125 C ended in no-lock at 2.70 and 2.75 kOhm, and the ff_hot set at -40 C at 2.25 and 2.30 kOhm, at 1.62 and at 1.98 V.

## 2. Cause

The ring's frequency follows its resistors, its MIMs and the temperature far more than its transistors. It fell about 0.023 %/K, mostly through the reference resistors' bodies, and the high and low passives moved it by more than 25 %. At ss_cold and ff_hot the temperature cancels part of the passive spread, so a trim centred on those two corners kept about 2 % at each end and lost it twice over at the other end of the temperature range.

The trim can't simply span more. A binary array's largest step is at code 63, and the span is close to 1 + 63 times that step, so a step of at most 1 % allows a span of about 1.63. The MIM's corners widen the gap, because the kit moves the MIM's perimeter term from 0.03 to 0.35 fF/um against 0.19 fF/um typical. A 4.9 um unit therefore moves by +17 and -16 % over the MIM corners while the large fixed MIMs move by +12 and -12 %. The trim's weight against its node then changes by about 12 % between ss_cold and ff_hot, and the rows trim_step (at most 1 %) and trim_span (at least 1.5) bound what can change.

## 3. Attempts

Each attempt below changed the fixed capacitance of every ring node and kept the structure of the specification: the res_high_po legs, the MIM on every stage, and the 6-bit binary MIM array with its bottom-plate switches. The figures are the ratio of the slowest code-63 frequency to the fastest code-0 frequency over the four conditions of section 1, after scaling the trim unit to a largest step of 0.96 % at 2.75 kOhm. The search needs at least 20.6 / 20.4 = 1.0098. Each was read on the schematic core by a scratch deck that reads codes 63 and 62 at 2.75 kOhm and code 0 at 2.25 kOhm in one transient, as the trim_ends bench does, on copies of commit 20e92d8 with only the capacitors changed.

1. The kit's accumulation varactor, cap_var_lvt, in place of half of each fixed MIM. Every run stopped with ngspice's error "out of range for cosh" (-3560.63 at ff_hot, for example). The varactor's charge model takes log(cosh()) of its voltage over slopes of 0.22 and 0.125 V, and an argument of -3560 means that the solver tried a voltage several hundred volts off, where the function overflows.
2. A PMOS in accumulation (pfet_01v8, gate on the node, source, drain and well on vss) in place of 40 to 70 % of each fixed MIM. Gate oxide does not follow the MIM's corners of 12 %, and its capacitance at 0.9 V falls 3.7 % from -40 to 125 C in the kit's models, which offsets part of the resistors' rise. The kit's binned models move the oxide by -3.8 and +4.1 % at ss and ff, while its continuous models, which signoff and every bench here use, keep it within 0.2 % (section 5). The table below gives the sweep. The ratio grows with the oxide's share, but the trim's weight then moves more between the MIM corners, so the span at ff_hot falls below 1.5 above a share of about 0.5.

| Oxide share | Ratio, section 1 main conditions | Ratio, with the passive crossings | Span at ff, estimated at 2.5 kOhm |
|---|---|---|---|
| 0 (commit 20e92d8) | 0.964 | 0.938 | 1.554 |
| 0.40 | 1.024 | 1.002 | 1.516 |
| 0.50 | 1.039 | 1.017 | 1.505 |
| 0.60 | 1.054 | 1.033 | 1.494 |
| 0.70 | 1.069 | 1.049 | 1.483 |

3. A share of 0.45, drawn, and re-centred on the extracted core. The drawn oxide cells add about 25 fF of fringe on every reference node, so the unit was re-spanned and the fixed MIMs re-centred once more on the extraction.

## 4. Fix

Every ring node carries MIM and oxide in about 0.55 to 0.45 of its fixed capacitance: on the reference nodes a 46 x 28.14 um MIM and a PMOS of W = 66 um, L = 4 um in ten fingers, on the sense nodes a 46 x 16.22 um MIM and W = 38.5 um, L = 4 um in seven fingers. Each PMOS sits in a well of its own on vss. The trim units are 4.913 um square on the reference nodes and 4.137 um on the sense nodes. The table below gives the scratch deck's figures on the extracted core of commit b5d1636.

| Condition | Code 63, 2.75 kOhm | Code 0, 2.25 kOhm | Step from code 63 at 2.75 kOhm |
|---|---|---|---|
| ss_cold | 21.407 MHz | 13.980 MHz | 0.968 % |
| ss, high passives, 1.62 V, 125 C | 20.830 MHz | 13.578 MHz | 0.970 % |
| ff_hot | 28.181 MHz | 19.615 MHz | 0.804 % |
| ff, low passives, 1.98 V, -40 C | 28.836 MHz | 20.137 MHz | 0.795 % |
| ss, low passives, 1.62 V, -40 C | 29.139 MHz | 20.395 MHz | 0.783 % |
| ff, high passives, 1.98 V, 125 C | 20.734 MHz | 13.459 MHz | 0.986 % |

Both ends clear the search's needs at every condition of section 1, by 1.1 % for code 63 and 1.3 % for code 0 at the main conditions, and by 0.6 % and less than 0.1 % at the passive crossings. The rows and their sign-off figures are in the datasheet.

## 5. Review of the change

The change was reviewed by working cases through it on the schematic core. The findings that stand are below.

- The kit's continuous models, which every bench here uses, give the PMOS's gate capacitance no process corner (2108.4, 2111.1 and 2105.7 fF at tt, ss and ff for one reference device at 0.9 V), while the binned models move it by -3.8 and +4.1 %. With that spread put on the oxide widths at the passive crossings, the search would find no code there (record Crossing runs, section 4). At the corners where transistors and passives move together the spread helps, because thick oxide comes with the slow transistors and the high passives.
- The capacitors' series resistance is the kit's fixed body network of the BSIM model (about 25 Ohm a device, whatever its size), not a resistance of the drawn well. Adding 25 Ohm more moved the ring by +0.27 % at tt, which the model bench would see at the next fit.
- The capacitance falls with temperature because the oxide sits near the knee of its accumulation curve at 0.9 V (11.5 to 18.7 %/V of slope). At 1.2 V the same range gives -2.1 % in place of -3.7 %, so the offset follows vcm, which the bias holds between 0.85 and 0.95 V over every crossing.
- The node's swing moves the effective capacitance by at most 0.07 %, and the mismatch between the halves of a stage by at most 0.009 %. Gate leakage is off in the kit's model, and every terminal but the gate sits at vss.
