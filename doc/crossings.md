# Crossing runs

The sign-off run holds frisk-ring to the specification at three corners, where process, supply, temperature and the passives all move together: tt, ss_cold (ss, -40 C, 1.62 V, high resistors and MIM) and ff_hot (ff, 125 C, 1.98 V, low resistors and MIM). The specification's ranges also allow corners where these move against one another. Each block's shortest bench is run once at four such crossings, outside CI, and its figures are recorded here with the command that made each of them, failures included.

## 1. Crossings

The table below lists the four crossings. Resistors and MIM move together, as the kit's res and cap corners do.

| Crossing | Corner name | Transistors | Temperature | Supply | Resistors and MIM |
|---|---|---|---|---|---|
| (a) slow and cold at high supply | ss_cold_high_supply | ss | -40 C | 1.98 V | high |
| (b) fast and hot at low supply | ff_hot_low_supply | ff | 125 C | 1.62 V | low |
| (c) slow transistors, low passives | ss_hot_low_passives | ss | 125 C | 1.80 V | low |
| (d) fast transistors, high passives | ff_cold_high_passives | ff | -40 C | 1.80 V | high |

At (c) and (d) the reference loads and every MIM move against the transistors, and the temperature moves the poly resistors (+514 ppm/K) the other way, so these two set the widest spread of ring frequency that the trim must cover.

## 2. Runs

The corners are defined in records/frisk_ring.toml, which is kept out of signoff/ so that CI does not run it, and which carries the sign-off benches unchanged. Every run simulates the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics, and no mismatch. `make -j3 crossings` makes every run below, each through `signoff sim records/frisk_ring.toml BENCH --corner CORNER --samples 0`. The runs recorded here were made from commit 5b17d6e, with the reference legs drawn in segments, the two pushing runs from commit 1922d9e, whose pushing bench steps at 400 ps (at 800 ps the run at (b) missed its settling check), and the trim ends again from commit 054c930 (section 3.5). The other blocks were not run again on the corrected extraction with the plate keepers.

The table below lists the benches, their figures and the limits that they are read against. The supply pushing bench sweeps the supply from 1.62 to 1.98 V itself, so it is run only at (a) and (b), where the process and temperature are the extremes.

| Block | Bench | Figure | Limit |
|---|---|---|---|
| ring | sensitivity | sensitivity at 2.5 kOhm, code 32 | at least 0.25 |
| CMFB loops | cmfb | phase_margin_deg, every stage at codes 0 and 63, 2.25 and 2.75 kOhm | at least 55 deg |
| start-up with the bias | startup | startup_us at 2.25 and 2.5 kOhm | at most 2 us |
| sense stage | gain | stage_gain at 2.25 and 2.5 kOhm | at least 2 (finding DR4 of the design review) |
| bias | bias | startup_us, from enable and from a supply ramp | at most 2 us |
| trim coverage | trim_ends | f63_mhz at 2.75 kOhm, f0_mhz at 2.25 kOhm | above 20.6 MHz, below 20.4 MHz (the project's rows) |
| supply | pushing | pushing_pct_per_v | at most 2 %/V |

## 3. Results

Each table below gives one block's figures at every crossing, with the command of the run.

### 3.1 Ring sensitivity

The table below gives the sensitivity bench (code 32, sensor at 2.5 kOhm -1, +1 and -1 %).

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | sensitivity = 0.3016 (freq_lo_mhz 16.596, freq_hi_mhz 16.496) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | sensitivity = 0.2810 (freq_lo_mhz 23.925, freq_hi_mhz 23.791) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | sensitivity = 0.2788 (freq_lo_mhz 24.092, freq_hi_mhz 23.958) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | sensitivity = 0.3053 (freq_lo_mhz 16.372, freq_hi_mhz 16.273) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ff_cold_high_passives --samples 0` |

### 3.2 CMFB loops

The table below gives the cmfb bench, each stage at codes 0 and 63 and at 2.25 and 2.75 kOhm. The bench seeds its operating points from the bias alone and from the block with the schematic core, and at (d), where that seed does not converge, it first finds the operating point at 27 C (see the note on the CMFB bench at the crossings). Earlier runs without the seeds read 0 degrees in most cases, on false operating points.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | phase_margin_deg = 75.39 (worst of 12 cases, best 84.19), DC loop gain 74.4 | met | `signoff sim records/frisk_ring.toml cmfb --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | phase_margin_deg = 71.41 (worst of 12 cases, best 82.32), DC loop gain 48.5 to 49.1 | met | `signoff sim records/frisk_ring.toml cmfb --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | phase_margin_deg = 70.44 (worst of 12 cases, best 81.75), DC loop gain 58.2 to 58.3 | met | `signoff sim records/frisk_ring.toml cmfb --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | phase_margin_deg = 76.12 (worst of 12 cases, best 84.57), DC loop gain 65.7 | met | `signoff sim records/frisk_ring.toml cmfb --corner ff_cold_high_passives --samples 0` |

### 3.3 Start-up with the bias

The table below gives the startup bench at 2.25 and 2.5 kOhm, with the differential at the kick release, and the sense-stage gain from the gain bench.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.6860 (r2250 0.68491, r2500 0.68599); kick_v 0.23058 / 0.25557 V; stage_gain 2.6641 / 2.9444 | met | `signoff sim records/frisk_ring.toml startup --corner ss_cold_high_supply --samples 0`, `signoff sim records/frisk_ring.toml gain --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | startup_us = 0.3203 (r2250 0.31911, r2500 0.32027); kick_v 0.37569 / 0.41986 V; stage_gain 3.1661 / 3.4914 | met | `signoff sim records/frisk_ring.toml startup --corner ff_hot_low_supply --samples 0`, `signoff sim records/frisk_ring.toml gain --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | startup_us = 0.3907 (r2250 0.38976, r2500 0.3907); kick_v 0.23254 / 0.27111 V; stage_gain 3.2498 / 3.5855 | met | `signoff sim records/frisk_ring.toml startup --corner ss_hot_low_passives --samples 0`, `signoff sim records/frisk_ring.toml gain --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | startup_us = 0.5542 (r2250 0.55314, r2500 0.55417); kick_v 0.21888 / 0.24252 V; stage_gain 2.524 / 2.7894 | met | `signoff sim records/frisk_ring.toml startup --corner ff_cold_high_passives --samples 0`, `signoff sim records/frisk_ring.toml gain --corner ff_cold_high_passives --samples 0` |

### 3.4 Bias

The table below gives the bias bench, from enable and from a 20 us supply ramp.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.2206 (from enable 0.22061, from ramp -2.5408); vcm_v 0.89644; iu_ua 8.2835 | met | `signoff sim records/frisk_ring.toml bias --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | startup_us = 0.1750 (from enable 0.17501, from ramp -1.1114); vcm_v 0.89657; iu_ua 14.917 | met | `signoff sim records/frisk_ring.toml bias --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | startup_us = 0.2018 (from enable 0.20175, from ramp -1.8608); vcm_v 0.94174; iu_ua 14.965 | met | `signoff sim records/frisk_ring.toml bias --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | startup_us = 0.2204 (from enable 0.22042, from ramp -2.1623); vcm_v 0.85049; iu_ua 8.0708 | met | `signoff sim records/frisk_ring.toml bias --corner ff_cold_high_passives --samples 0` |

### 3.5 Trim coverage

The table below gives the trim ends, code 63 at 2.75 kOhm and code 0 at 2.25 kOhm. These four runs were made again once the trim was re-centred on the corrected extraction with the plate keepers and the arrays' wire loads in, from commit 054c930 (note on the trim coverage on the corrected extraction). The figures of the earlier design were 20.955 and 13.788 MHz at (a), 29.499 and 20.187 MHz at (b), 29.680 and 20.334 MHz at (c), and 20.670 and 13.607 MHz at (d).

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | f63_mhz = 20.954, f0_mhz = 13.728 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | f63_mhz = 29.579, f0_mhz = 20.197 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | f63_mhz = 29.773, f0_mhz = 20.346 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | f63_mhz = 20.669, f0_mhz = 13.546 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ff_cold_high_passives --samples 0` |

### 3.6 Supply pushing

The table below gives the pushing bench, from 1.62 to 1.98 V.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | pushing_pct_per_v = 0.1204 (signed -0.12036) | met | `signoff sim records/frisk_ring.toml pushing --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | pushing_pct_per_v = 0.6694 (signed -0.66939) | met | `signoff sim records/frisk_ring.toml pushing --corner ff_hot_low_supply --samples 0` |

## 4. Where a block misses

The CMFB loops first read no margin at the crossings, because the bench linearised false operating points. With its operating points seeded from the bias alone and from the block with the schematic core, the loops keep 70.4 degrees or more at crossings (a), (b) and (c) (section 3.2). At (d), fast transistors with high passives at -40 C, the seed operating point does not converge from these seeds, so the bench now finds it at 27 C first and seeds every net of the block from there. The loops then keep 76.1 degrees or more at (d) as well. The common-mode step of the cmfb-step record settles without ringing at tt, ss_cold and ff_hot, but it was not run at the crossings.

Every block met its row at every crossing run. The ring's sensitivity stayed between 0.279 and 0.305, start-up took at most 0.69 us (at ss_cold_high_supply), and supply pushing was 0.12 %/V at ss_cold_high_supply and 0.67 %/V at ff_hot_low_supply. The bias came within 5 % of its final current 0.18 to 0.22 us after enable at every crossing, and before the supply ramp reached 90 % of its final value (startup_ramp_us is negative). Its vcm moved from 0.850 V at ff_cold_high_passives to 0.942 V at ss_hot_low_passives, the two edges of the 0.85 to 0.95 V window that the bias was designed for (see the note on vcm drift with the nbias diode), which is where the passives cross the transistors.

The trim coverage does not fall short at the passive crossings (c) and (d), although these were expected to need more span than the trim has. At ss_hot_low_passives code 0 runs at 20.334 MHz with 2.25 kOhm, 0.066 MHz (0.32 %) under the 20.4 MHz that it must stay below, and at ff_cold_high_passives code 63 runs at 20.670 MHz with 2.75 kOhm, 0.070 MHz (0.34 %) over the 20.6 MHz that it must exceed. At the supply crossings the coverage holds as well, with code 63 at 20.955 MHz at ss_cold_high_supply and code 0 at 20.187 MHz at ff_hot_low_supply.

## 5. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Bench | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives |
|---|---|---|---|---|
| sensitivity | 123 s | 141 s | 142 s | 129 s |
| cmfb | 19 s | 21 s | 19 s | 271 s |
| startup | 106 s | 130 s | 127 s | 110 s |
| gain | 3 s | 3 s | 3 s | 3 s |
| bias | 25 s | 28 s | 25 s | 25 s |
| trim_ends | 117 s | 129 s | 124 s | 122 s |
| pushing | 273 s | 171 s | - | - |

The runs took 2387 s of CPU in all.
