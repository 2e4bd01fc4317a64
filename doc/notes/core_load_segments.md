# Ring ran slower once the reference legs were split into segments

## 1. Failure

Each reference load's two legs were split into two series segments of 4.25 um, drawn ABBA between dummy segments, with each leg's resistance at tt matched to the single 9.63 um leg within 0.03 % (kit model sky130_fd_pr__res_high_po_1p41, one operating point a length). The ring on the extracted core then ran 0.36 % slower at tt: the sensitivity bench read 19.677 MHz at -1 % against 19.748 MHz before (`signoff sim signoff/frisk_ring.toml sensitivity --corner tt --samples 0`), and the whole block at code 36 beat 212 kHz against 288 kHz (`signoff sim signoff/frisk_ring.toml whole --corner tt --samples 0`).

## 2. Cause

Each leg now has a middle node carrying the heads of two segments, and the head's contact stack adds capacitance to substrate in the middle of the leg, which the stage sees as extra load. The heads are also a fifth of a leg's resistance instead of a tenth, so at the resistor corners the leg moves about 1 % more than the body alone: +1.0 % at high passives and -40 C, -1.3 % at low passives and 125 C.

## 3. Fix

The reference MIMs were shortened from 46 x 50.2 to 46 x 49.8 um, which brings the sensitivity bench back to 19.747 MHz at tt (same command). The code 0 end at ff_hot and 2.25 kOhm read 20.079 MHz with the segments and the longer MIMs (`signoff sim signoff/frisk_ring.toml trim_ends --corner ff_hot --samples 0`), inside the project's 20.4 MHz row.
