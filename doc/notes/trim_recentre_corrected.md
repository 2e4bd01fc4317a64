# Trim coverage lost at ff_hot on the corrected extraction

## 1. Failure

Once the finger merge took the doubled MIM plate overlap out of the extracted core, `signoff sim signoff/frisk_ring.toml trim_ends --corner ff_hot --samples 0` read 20.636 MHz for code 0 at 2.25 kOhm, against the project's limit of 20.4 MHz (20.138 MHz on the uncorrected netlist). With the plate keepers and the trim arrays' estimated wire loads in, it read 20.559 MHz, and code 63 at ss_cold with 2.75 kOhm read 21.165 MHz.

## 2. Cause

The overlap added about 195 fF to every reference node and 113 fF to every sense node, so the corrected ring runs about 2 % faster. It was also a fixed capacitance that ignored the MIM corner, and as MIM it now moves with the high and low passives, which widens the spread of frequency that the trim must cover. The wire loads add about 1.4 fF under every switched-out unit's plate and 24 fF on every node, which shortens the span at code 63. Re-centring alone would have moved both ends together and left no margin at the crossings with fast transistors and high passives (code 63) and slow transistors and low passives (code 0).

## 3. Fix

The trim unit was made larger and the fixed MIMs re-centred. The table below gives the candidates, each with the keepers and the wire loads, read by the trim_ends bench (`signoff sim signoff/frisk_ring.toml trim_ends`) at the sign-off corners and by the same bench through records/frisk_ring.toml at the two passive crossings. The unit and the fixed MIM are given against their sizes before the correction (reference unit 4.845 um, reference MIM 46 x 49.8 um).

| Candidate | Unit area | Fixed MIM | Code 63, ss_cold (min 20.6) | Code 0, ff_hot (max 20.4) | Code 0, ss_hot_low_passives (max 20.4) | Code 63, ff_cold_high_passives (min 20.6) | Largest step, ss_cold |
|---|---|---|---|---|---|---|---|
| as before | 1 | 1 | 21.165 | 20.559 | not run | not run | not run |
| A | +3.2 % | +1.0 % | 20.985 | 20.222 | 20.421 | 20.708 | not run |
| B | +4.5 % | +0.5 % | 21.070 | 20.186 | 20.385 | 20.793 | settling check failed |
| C | +6.1 % | +0.7 % | 21.028 | 20.050 | 20.248 | 20.751 | settling check failed |
| D (C with the LVT replica) | +6.1 % | +0.7 % | not run | not run | not run | not run | 0.996 % |
| chosen | +4.0 % | +1.2 % | 20.940 | 20.147 | 20.346 | 20.669 | 0.974 % |

Candidate D's step of 0.996 % at ss_cold left no room under the 1 % limit, so the unit is 4 % larger than before (4.941 um on the reference nodes and 4.161 um on the sense nodes) and the fixed MIMs 1.2 % larger (46 x 50.39 um on the reference nodes and 46 x 29.11 um on the sense nodes). The chosen design keeps 1.65 % of margin at the top end and 1.25 % at the bottom end of the sign-off corners, and 0.34 % and 0.27 % at the passive crossings. Its figures are from commit 054c930. The supply crossings read 20.954 MHz for code 63 (ss_cold_high_supply) and 20.197 MHz for code 0 (ff_hot_low_supply), from `make build/records/trim_ends.ss_cold_high_supply.log build/records/trim_ends.ff_hot_low_supply.log` at the same commit.
