# Crossing runs

The sign-off run holds frisk-ring to the specification at three corners, where process, supply, temperature and the passives all move together: tt, ss_cold (ss, -40 C, 1.62 V, high resistors and MIM) and ff_hot (ff, 125 C, 1.98 V, low resistors and MIM). Its rows trim_top_ss_hot and trim_bottom_ff_cold add ss_cold's process, passives and supply at 125 C and ff_hot's at -40 C. The specification's ranges also allow corners where these move against one another. Each block's shortest bench is run once at six such crossings, outside CI, and its figures are recorded here with the command that made each of them, failures included.

## 1. Crossings

The table below lists the six crossings. Resistors and MIM move together, as the kit's res and cap corners do.

| Crossing | Corner name | Transistors | Temperature | Supply | Resistors and MIM |
|---|---|---|---|---|---|
| (a) slow and cold at high supply | ss_cold_high_supply | ss | -40 C | 1.98 V | high |
| (b) fast and hot at low supply | ff_hot_low_supply | ff | 125 C | 1.62 V | low |
| (c) slow transistors, low passives, hot | ss_hot_low_passives | ss | 125 C | 1.80 V | low |
| (d) fast transistors, high passives, cold | ff_cold_high_passives | ff | -40 C | 1.80 V | high |
| (e) slow transistors, low passives, at ss_cold's supply and temperature | ss_cold_low_passives | ss | -40 C | 1.62 V | low |
| (f) fast transistors, high passives, at ff_hot's supply and temperature | ff_hot_high_passives | ff | 125 C | 1.98 V | high |

Of the runs below and the sign-off rows trim_top_ss_hot and trim_bottom_ff_cold (ss transistors with the high passives at 1.62 V and 125 C, ff transistors with the low passives at 1.98 V and -40 C), (e) runs fastest at code 0 with 2.25 kOhm (20.395 MHz, against 20.14 MHz for trim_bottom_ff_cold in the clean-clone run of f2ac958) and (f) slowest at code 63 with 2.75 kOhm (20.735 MHz, against 20.83 MHz for trim_top_ss_hot). These are the widest spread among the points run, not a bound over the ranges.

## 2. Runs

The corners are defined in records/frisk_ring.toml, which is kept out of signoff/ so that CI does not run it, and which carries the sign-off benches unchanged. Every run simulates the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics, and no mismatch. `make -j3 crossings` makes every run below, each through `signoff sim records/frisk_ring.toml BENCH --corner CORNER --samples 0`. The runs recorded here were made from commits eafe873 to b5fb145, which carry the same cells and benches, with the oxide capacitors on every ring node. Each run's log in build/records names its commit.

The table below lists the benches, their figures and the limits that they are read against. The supply pushing bench sweeps the supply from 1.62 to 1.98 V itself, so it is run only at (a) and (b), where the process and temperature are the extremes. The trim bench is run at the four passive crossings, where the trim's weight against its node moves most.

| Block | Bench | Figure | Limit |
|---|---|---|---|
| ring | sensitivity | sensitivity at 2.5 kOhm, code 32 | at least 0.25 |
| CMFB loops | cmfb | phase_margin_deg, every stage at codes 0 and 63, 2.25 and 2.75 kOhm | at least 55 deg |
| start-up with the bias | startup | startup_us at 2.25 and 2.5 kOhm | at most 2 us |
| sense stage | gain | stage_gain at 2.25 and 2.5 kOhm | at least 2 (finding DR4 of the design review) |
| bias | bias | startup_us, from enable and from a supply ramp | at most 2 us |
| trim coverage | trim_ends | f63_mhz at 2.75 kOhm, f0_mhz at 2.25 kOhm | above 20.6 MHz, below 20.4 MHz (the project's rows) |
| trim | trim | span_ratio and max_step_pct at 2.5 kOhm | at least 1.5, at most 1 % |
| supply | pushing | pushing_pct_per_v | at most 2 %/V |

## 3. Results

Each table below gives one block's figures at every crossing, with the commit of the run.

### 3.1 Ring sensitivity

The table below gives the sensitivity bench (code 32, sensor at 2.5 kOhm -1 and +1 %).

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | sensitivity = 0.3011 (freq_lo_mhz 16.884, freq_hi_mhz 16.782) | met | eafe873 |
| (b) ff_hot_low_supply | sensitivity = 0.2802 (freq_lo_mhz 23.173, freq_hi_mhz 23.044) | met | eafe873 |
| (c) ss_hot_low_passives | sensitivity = 0.2793 (freq_lo_mhz 23.252, freq_hi_mhz 23.122) | met | eafe873 |
| (d) ff_cold_high_passives | sensitivity = 0.3046 (freq_lo_mhz 16.691, freq_hi_mhz 16.590) | met | eafe873 |
| (e) ss_cold_low_passives | sensitivity = 0.2730 (freq_lo_mhz 23.981, freq_hi_mhz 23.850) | met | a53012d |
| (f) ff_hot_high_passives | sensitivity = 0.3098 (freq_lo_mhz 16.296, freq_hi_mhz 16.196) | met | fabf4f8 |

### 3.2 CMFB loops

The table below gives the cmfb bench, each stage at codes 0 and 63 and at 2.25 and 2.75 kOhm. The bench seeds its operating points from the bias alone and from the block with the schematic core, and at (d), where that seed does not converge, it first finds the operating point at 27 C (see the note on the CMFB bench at the crossings).

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | phase_margin_deg = 75.24 (worst of 12 cases, best 84.11) | met | eafe873 |
| (b) ff_hot_low_supply | phase_margin_deg = 72.16 (worst of 12 cases, best 82.51) | met | eafe873 |
| (c) ss_hot_low_passives | phase_margin_deg = 71.28 (worst of 12 cases, best 81.96) | met | eafe873 |
| (d) ff_cold_high_passives | phase_margin_deg = 75.98 (worst of 12 cases, best 84.48) | met | eafe873 |
| (e) ss_cold_low_passives | phase_margin_deg = 73.27 (worst of 12 cases, best 82.91) | met | fabf4f8 |
| (f) ff_hot_high_passives | phase_margin_deg = 73.64 (worst of 12 cases, best 83.46) | met | fabf4f8 |

### 3.3 Start-up with the bias

The table below gives the startup bench at 2.25 and 2.5 kOhm, with the differential at the kick release, and the sense-stage gain from the gain bench.

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.6791 (r2250 0.67786, r2500 0.67907); kick_v 0.23058 / 0.25556 V; stage_gain 2.6641 / 2.9444 | met | eafe873 |
| (b) ff_hot_low_supply | startup_us = 0.3206 (r2250 0.31931, r2500 0.32059); kick_v 0.38543 / 0.43009 V; stage_gain 3.166 / 3.4912 | met | eafe873 |
| (c) ss_hot_low_passives | startup_us = 0.3908 (r2250 0.38975, r2500 0.39085); kick_v 0.257 / 0.29718 V; stage_gain 3.2498 / 3.5855 | met | eafe873 |
| (d) ff_cold_high_passives | startup_us = 0.5509 (r2250 0.54984, r2500 0.5509); kick_v 0.2189 / 0.24254 V; stage_gain 2.524 / 2.7894 | met | eafe873, gain a53012d |
| (e) ss_cold_low_passives | startup_us = 0.5337 (r2250 0.53295, r2500 0.53373); kick_v 0.30565 / 0.33893 V; stage_gain 3.4241 / 3.7782 | met | fabf4f8 |
| (f) ff_hot_high_passives | startup_us = 0.4688 (r2250 0.46764, r2500 0.4688); kick_v 0.30963 / 0.34296 V; stage_gain 2.4641 / 2.7224 | met | fabf4f8 |

### 3.4 Bias

The table below gives the bias bench, from enable and from a 20 us supply ramp.

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.2268 (from enable 0.22677, from ramp -2.4529); vcm_v 0.89644; iu_ua 8.2835 | met | eafe873 |
| (b) ff_hot_low_supply | startup_us = 0.1784 (from enable 0.17842, from ramp -0.80752); vcm_v 0.89656; iu_ua 14.916 | met | eafe873 |
| (c) ss_hot_low_passives | startup_us = 0.2057 (from enable 0.20567, from ramp -1.5949); vcm_v 0.94174; iu_ua 14.965 | met | eafe873 |
| (d) ff_cold_high_passives | startup_us = 0.2266 (from enable 0.22655, from ramp -1.9846); vcm_v 0.85049; iu_ua 8.0708 | met | a53012d |
| (e) ss_cold_low_passives | startup_us = 0.7269 (from enable 0.30476, from ramp 0.72686); vcm_v 0.91989; iu_ua 10.857 | met | fabf4f8 |
| (f) ff_hot_high_passives | startup_us = 0.1689 (from enable 0.16886, from ramp -3.8964); vcm_v 0.86345; iu_ua 11.304 | met | fabf4f8 |

### 3.5 Trim coverage

The table below gives the trim ends, code 63 at 2.75 kOhm and code 0 at 2.25 kOhm.

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | f63_mhz = 21.416, f0_mhz = 13.970 | code 63 met; code 0 met | eafe873 |
| (b) ff_hot_low_supply | f63_mhz = 28.238, f0_mhz = 19.672 | code 63 met; code 0 met | eafe873 |
| (c) ss_hot_low_passives | f63_mhz = 28.290, f0_mhz = 19.754 | code 63 met; code 0 met | eafe873 |
| (d) ff_cold_high_passives | f63_mhz = 21.185, f0_mhz = 13.810 | code 63 met; code 0 met | a53012d |
| (e) ss_cold_low_passives | f63_mhz = 29.139, f0_mhz = 20.395 | code 63 met; code 0 met by 5 kHz | fabf4f8 |
| (f) ff_hot_high_passives | f63_mhz = 20.735, f0_mhz = 13.459 | code 63 met; code 0 met | fabf4f8 |

The table below gives the trim bench at the passive crossings, at 2.5 kOhm.

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (c) ss_hot_low_passives | span_ratio = 1.5145, max_step_pct = 0.8296, plate_min_v = 0.4006 | met | b5fb145 |
| (d) ff_cold_high_passives | span_ratio = 1.6307, max_step_pct = 0.9879, plate_min_v = 0.2059 | met | b5fb145 |
| (e) ss_cold_low_passives | span_ratio = 1.5092, max_step_pct = 0.8206, plate_min_v = 0.2150 | met | b5fb145 |
| (f) ff_hot_high_passives | span_ratio = 1.6393, max_step_pct = 0.9989, plate_min_v = 0.3911 | met | b5fb145 |

### 3.6 Supply pushing

The table below gives the pushing bench, from 1.62 to 1.98 V.

| Crossing | Figures | Result | Commit |
|---|---|---|---|
| (a) ss_cold_high_supply | pushing_pct_per_v = 0.1291 (signed -0.12915) | met | b5fb145 |
| (b) ff_hot_low_supply | pushing_pct_per_v = 0.8393 (signed -0.83934) | met | b5fb145 |

## 4. Where a block misses

Every block met its row at every crossing run on the kit's models. The ring's sensitivity stayed between 0.273 and 0.310, start-up took at most 0.68 us (at ss_cold_high_supply), and supply pushing was 0.13 %/V at ss_cold_high_supply and 0.84 %/V at ff_hot_low_supply. The bias came within 5 % of its final current 0.17 to 0.30 us after enable at every crossing. On the supply ramp it settled before the ramp reached 90 % of its final value except at (e), where it settled 0.73 us after. Its vcm moved from 0.850 V at ff_cold_high_passives to 0.942 V at ss_hot_low_passives, the two edges of the 0.85 to 0.95 V window that the bias was designed for (see the note on vcm drift with the nbias diode).

The trim's margins are thin at (e) and (f). Code 0 at (e) runs 5 kHz under the 20.4 MHz that it must stay below, and the largest step at (f) is 0.999 %. The kit's continuous models, which signoff and these runs use, give the oxide capacitors no process corner, while its binned models move them by -3.8 and +4.1 % at ss and ff. With the oxide widths scaled by 0.964 at (e) and 1.036 at (f) in scratch copies of commit b5fb145 (schematic and extraction alike), code 0 at (e) ran at 20.586 MHz and code 63 at (f) at 20.488 MHz, so with that oxide spread the search would find no code at 2.25 kOhm at (e) nor at 2.75 kOhm at (f). The item stands in signoff/pending.

## 5. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Bench | (a) | (b) | (c) | (d) | (e) | (f) |
|---|---|---|---|---|---|---|
| sensitivity | 119 s | 108 s | 108 s | 99 s | 108 s | 100 s |
| cmfb | 25 s | 25 s | 29 s | 382 s | 21 s | 21 s |
| startup | 144 s | 144 s | 123 s | 102 s | 179 s | 123 s |
| gain | 4 s | 3 s | 3 s | 3 s | 4 s | 3 s |
| bias | 35 s | 28 s | 18 s | 17 s | 34 s | 23 s |
| trim_ends | 135 s | 125 s | 95 s | 99 s | 142 s | 99 s |
| pushing | 266 s | 133 s | - | - | - | - |
| trim | - | - | 324 s | 404 s | 363 s | 359 s |

The runs took 4,679 s of CPU in all.
