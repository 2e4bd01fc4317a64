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

The corners are defined in records/frisk_ring.toml, which is kept out of signoff/ so that CI does not run it, and which carries the sign-off benches unchanged. Every run simulates the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics, and no mismatch. `make -j3 crossings` makes every run below, each through `signoff sim records/frisk_ring.toml BENCH --corner CORNER --samples 0`, and the runs recorded here were made from commit 116ff86.

The table below lists the benches, their figures and the limits that they are read against. The supply pushing bench sweeps the supply from 1.62 to 1.98 V itself, so it is run only at (a) and (b), where the process and temperature are the extremes.

| Block | Bench | Figure | Limit |
|---|---|---|---|
| ring | sensitivity | sensitivity at 2.5 kOhm, code 32 | at least 0.25 |
| CMFB loops | cmfb | phase_margin_deg, every stage at codes 0 and 63, 2.25 and 2.75 kOhm | at least 55 deg |
| start-up with the bias | startup | startup_us at 2.25 and 2.5 kOhm | at most 2 us |
| bias | bias | startup_us, from enable and from a supply ramp | at most 2 us |
| trim coverage | trim_ends | f63_mhz at 2.75 kOhm, f0_mhz at 2.25 kOhm | above 20.6 MHz, below 20.4 MHz (the project's rows) |
| supply | pushing | pushing_pct_per_v | at most 2 %/V |

## 3. Results

Each table below gives one block's figures at every crossing, with the command of the run.

### 3.1 Ring sensitivity

The table below gives the sensitivity bench (code 32, sensor at 2.5 kOhm -1, +1 and -1 %).

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | sensitivity = 0.3024 (freq_lo_mhz 16.619, freq_hi_mhz 16.519) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | sensitivity = 0.2817 (freq_lo_mhz 23.916, freq_hi_mhz 23.782) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | sensitivity = 0.2798 (freq_lo_mhz 24.085, freq_hi_mhz 23.95) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | sensitivity = 0.3065 (freq_lo_mhz 16.395, freq_hi_mhz 16.295) | met | `signoff sim records/frisk_ring.toml sensitivity --corner ff_cold_high_passives --samples 0` |

### 3.2 CMFB loops

The table below gives the cmfb bench, each stage at codes 0 and 63 and at 2.25 and 2.75 kOhm. These runs were made again from commit 6e7afca, after the bench learned to seed its operating points (see the note on the CMFB bench at the crossings). The runs from commit 116ff86 read 0 degrees in most cases, on false operating points. The run at (d) was made from commit 12e8194, after the bench learned to step an unconverged operating point from 27 C.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | phase_margin_deg = 75.39 (worst of 12 cases, best 84.27), DC loop gain 74.4 | met | `signoff sim records/frisk_ring.toml cmfb --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | phase_margin_deg = 71.40 (worst of 12 cases, best 82.42), DC loop gain 48.5 to 49.1 | met | `signoff sim records/frisk_ring.toml cmfb --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | phase_margin_deg = 70.43 (worst of 12 cases, best 81.85), DC loop gain 58.2 to 58.3 | met | `signoff sim records/frisk_ring.toml cmfb --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | phase_margin_deg = 76.12 (worst of 12 cases, best 84.65), DC loop gain 65.7 | met | `signoff sim records/frisk_ring.toml cmfb --corner ff_cold_high_passives --samples 0` |

### 3.3 Start-up with the bias

The table below gives the startup bench at 2.25 and 2.5 kOhm, with the differential at the kick release and the sense-stage gain.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.6862 (r2250 0.685, r2500 0.68618); kick_v 0.23055 / 0.25553 V; stage_gain 2.6641 / 2.9444 | met | `signoff sim records/frisk_ring.toml startup --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | startup_us = 0.3202 (r2250 0.31921, r2500 0.32022); kick_v 0.37578 / 0.41996 V; stage_gain 3.1661 / 3.4914 | met | `signoff sim records/frisk_ring.toml startup --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | startup_us = 0.3909 (r2250 0.38994, r2500 0.3909); kick_v 0.23289 / 0.27148 V; stage_gain 3.2498 / 3.5855 | met | `signoff sim records/frisk_ring.toml startup --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | startup_us = 0.5543 (r2250 0.55304, r2500 0.55427); kick_v 0.21885 / 0.24249 V; stage_gain 2.524 / 2.7894 | met | `signoff sim records/frisk_ring.toml startup --corner ff_cold_high_passives --samples 0` |

### 3.4 Bias

The table below gives the bias bench, from enable and from a 20 us supply ramp.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | startup_us = 0.2206 (from enable 0.22057, from ramp -2.5288); vcm_v 0.89644; iu_ua 8.2835 | met | `signoff sim records/frisk_ring.toml bias --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | startup_us = 0.1751 (from enable 0.1751, from ramp -1.113); vcm_v 0.89657; iu_ua 14.917 | met | `signoff sim records/frisk_ring.toml bias --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | startup_us = 0.2017 (from enable 0.2017, from ramp -1.8592); vcm_v 0.94174; iu_ua 14.965 | met | `signoff sim records/frisk_ring.toml bias --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | startup_us = 0.2208 (from enable 0.2208, from ramp -2.146); vcm_v 0.85049; iu_ua 8.0708 | met | `signoff sim records/frisk_ring.toml bias --corner ff_cold_high_passives --samples 0` |

### 3.5 Trim coverage

The table below gives the trim ends, code 63 at 2.75 kOhm and code 0 at 2.25 kOhm.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | f63_mhz = 20.9540, f0_mhz = 13.8110 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | f63_mhz = 29.4360, f0_mhz = 20.1740 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ff_hot_low_supply --samples 0` |
| (c) ss_hot_low_passives | f63_mhz = 29.6190, f0_mhz = 20.3230 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ss_hot_low_passives --samples 0` |
| (d) ff_cold_high_passives | f63_mhz = 20.6690, f0_mhz = 13.6290 | code 63 met; code 0 met | `signoff sim records/frisk_ring.toml trim_ends --corner ff_cold_high_passives --samples 0` |

### 3.6 Supply pushing

The table below gives the pushing bench, from 1.62 to 1.98 V.

| Crossing | Figures | Result | Command |
|---|---|---|---|
| (a) ss_cold_high_supply | pushing_pct_per_v = 0.1197 (signed -0.11974) | met | `signoff sim records/frisk_ring.toml pushing --corner ss_cold_high_supply --samples 0` |
| (b) ff_hot_low_supply | pushing_pct_per_v = 0.6665 (signed -0.66651) | met | `signoff sim records/frisk_ring.toml pushing --corner ff_hot_low_supply --samples 0` |

## 4. Where a block misses

The CMFB loops first read no margin at the crossings, because the bench linearised false operating points. With its operating points seeded from the bias alone and from the block with the schematic core, the loops keep 70.4 degrees or more at crossings (a), (b) and (c) (section 3.2). At (d), fast transistors with high passives at -40 C, the seed operating point does not converge from these seeds, so the bench now finds it at 27 C first and seeds every net of the block from there. The loops then keep 76.1 degrees or more at (d) as well. The common-mode step of the cmfb-step record settles without ringing at tt, ss_cold and ff_hot, but it was not run at the crossings.

Every block met its row at every crossing run. The ring's sensitivity stayed between 0.280 and 0.306, start-up took at most 0.69 us (at ss_cold_high_supply), and supply pushing was 0.12 %/V at ss_cold_high_supply and 0.67 %/V at ff_hot_low_supply. The bias came within 5 % of its final current 0.18 to 0.22 us after enable at every crossing, and before the supply ramp reached 90 % of its final value (startup_ramp_us is negative). Its vcm moved from 0.850 V at ff_cold_high_passives to 0.942 V at ss_hot_low_passives, the two edges of the 0.85 to 0.95 V window that the bias was designed for (see the note on vcm drift with the nbias diode), which is where the passives cross the transistors.

The trim coverage does not fall short at the passive crossings (c) and (d), although these were expected to need more span than the trim has. At ss_hot_low_passives code 0 runs at 20.323 MHz with 2.25 kOhm, 0.077 MHz (0.38 %) under the 20.4 MHz that it must stay below, and at ff_cold_high_passives code 63 runs at 20.669 MHz with 2.75 kOhm, 0.069 MHz (0.33 %) over the 20.6 MHz that it must exceed. At the supply crossings the coverage holds as well, with code 63 at 20.954 MHz at ss_cold_high_supply and code 0 at 20.174 MHz at ff_hot_low_supply.

## 5. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Bench | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives |
|---|---|---|---|---|
| sensitivity | 222 s | 251 s | 246 s | 176 s |
| cmfb | 482 s | 188 s | 211 s | 331 s |
| startup | 412 s | 351 s | 383 s | 334 s |
| bias | 104 s | 99 s | 97 s | 99 s |
| trim_ends | 140 s | 165 s | 146 s | 134 s |
| pushing | 353 s | 262 s | - | - |

The finished runs took 5186 s of CPU in all.
