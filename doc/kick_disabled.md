# Start-up with the kick disabled

The start kick of frisk_core holds reference stage 2 fully differential (r2n low through an NMOS, r2p high through a PMOS) while en is high, until 0.20 us (tt) to 0.29 us (ss_cold) after the bias reports ready, so the ring starts from about I*R instead of growing from the asymmetry of the circuit. This record runs the startup bench once with the kick and once with its two switches held off, at tt and ss_cold, to show what the kick does to the start-up time.

## 1. Runs

Both runs simulate the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch. The runs without the kick are made in a scratch copy of the project under build/kick_disabled, in which the gates of the two kick switches are tied to vss (NMOS) and vdd (PMOS), exactly like their dummies. The copy changes both cells/frisk_core.spice and the extracted netlist build/layout/frisk_core_merged.spice, and its configuration is the copied records/frisk_ring.toml, so nothing in the product has a switch for it. The kick node itself still falls after ready, so the bench still reports a release time, and kick_v is then the differential across the sense stage at that moment.

The table below gives the commands. `make -j2 kick-disabled` made all four runs from commit 4048755, with the kick gated by en, the trim plates held by their keepers and the startup bench at a 400 ps step. The two check runs on the schematic core (section 2) were made from the same commit, at tt, with the same commands and `--schematic`.

| Run | Command |
|---|---|
| with the kick | `signoff sim records/frisk_ring.toml startup --corner CORNER --samples 0` |
| kick disabled | `cd build/kick_disabled && signoff sim records/frisk_ring.toml startup --corner CORNER --samples 0` |
| with the kick, schematic core | `signoff sim records/frisk_ring.toml startup --corner tt --samples 0 --schematic` |
| kick disabled, schematic core | `cd build/kick_disabled && signoff sim records/frisk_ring.toml startup --corner tt --samples 0 --schematic` |

## 2. Results

The table below gives the figures of the startup bench. startup_us is the time from enable to the first half-cycle peak after which every peak stays above 80 % of the final differential swing, and the specification's limit is 2 us.

| Corner | Kick | startup_us, 2.25 kOhm | startup_us, 2.5 kOhm | kick_v, 2.25 kOhm | kick_v, 2.5 kOhm | Release after enable |
|---|---|---|---|---|---|---|
| tt | in place | 0.4753 us | 0.4764 us | 0.2946 V | 0.3267 V | 0.422 us |
| tt | disabled | 0.4370 us | 0.4194 us | 0.1102 V | 0.0992 V | 0.413 us |
| ss_cold | in place | 0.6832 us | 0.6846 us | 0.2262 V | 0.2510 V | 0.624 us |
| ss_cold | disabled | 0.5561 us | 0.5622 us | 0.1263 V | 0.0778 V | 0.611 us |

Every case meets the 2 us limit. Without the kick the ring does not wait for it: the extracted core is not exactly symmetric, and its ring grows from enable on, so it has already reached 0.08 to 0.13 V across the sense stage when the kick node falls. With the kick in place the ring is held until the release and then needs 54 to 61 ns to reach 80 % of its swing. The kick therefore makes the simulated start-up later, by 0.04 to 0.06 us at tt and 0.12 to 0.13 us at ss_cold, and does not make it earlier as the design review expected (finding DR5).

The extracted netlist starts the ring from its own wiring asymmetry, which a matched layout keeps small and mismatch can cancel. The check runs on the schematic core, whose ring is symmetric, show the other case. The table below gives their figures at tt.

| Kick | startup_us, 2.25 kOhm | startup_us, 2.5 kOhm | kick_v, 2.25 kOhm | kick_v, 2.5 kOhm | Release after enable |
|---|---|---|---|---|---|
| in place | 0.4049 us | 0.4063 us | 0.2917 V | 0.3229 V | 0.356 us |
| disabled | 0.7537 us | 0.7227 us | 0.12 uV | 0.18 uV | 0.359 us |

Without the kick the schematic ring reads only 0.12 to 0.18 uV across the sense stage at the kick node's release, and it starts at 0.72 to 0.75 us. With the kick it starts at 0.40 to 0.41 us, so there the kick is what starts the ring quickly, 0.32 to 0.35 us earlier. No run with mismatch was made.

## 3. CPU

The table below gives the CPU time of each run, user and system, from the runs' logs.

| Corner | With the kick | Kick disabled |
|---|---|---|
| tt | 143 s | 146 s |
| ss_cold | 129 s | 132 s |
| tt, schematic core | 135 s | 127 s |
