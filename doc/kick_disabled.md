# Start-up with the kick disabled

The start kick of frisk_core holds reference stage 2 fully differential (r2n low through an NMOS, r2p high through a PMOS) until about 0.2 us after the bias reports ready, so the ring starts from about I*R instead of growing from the asymmetry of the circuit. This record runs the startup bench once with the kick and once with its two switches held off, at tt and ss_cold, to show what the kick does to the start-up time.

## 1. Runs

Both runs simulate the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch. The runs without the kick are made in a scratch copy of the project under build/kick_disabled, in which the gates of the two kick switches are tied to vss (NMOS) and vdd (PMOS), exactly like their dummies. The copy changes both cells/frisk_core.spice and the extracted netlist build/layout/frisk_core_merged.spice, and its configuration is the copied records/frisk_ring.toml, so nothing in the product has a switch for it. The kick node itself still falls after ready, so the bench still reports a release time, and kick_v is then the differential across the sense stage at that moment.

The table below gives the commands. `make -j3 kick-disabled` makes all four runs. Those recorded here were made from commit d321217, with the reference legs drawn in segments and the startup bench at a 400 ps step.

| Run | Command |
|---|---|
| with the kick | `signoff sim records/frisk_ring.toml startup --corner CORNER --samples 0` |
| kick disabled | `cd build/kick_disabled && signoff sim records/frisk_ring.toml startup --corner CORNER --samples 0` |

## 2. Results

The table below gives the figures of the startup bench. startup_us is the time from enable to the first half-cycle peak after which every peak stays above 80 % of the final differential swing, and the specification's limit is 2 us.

| Corner | Kick | startup_us, 2.25 kOhm | startup_us, 2.5 kOhm | kick_v, 2.25 kOhm | kick_v, 2.5 kOhm | Release after enable |
|---|---|---|---|---|---|---|
| tt | in place | 0.4769 us | 0.4777 us | 0.2945 V | 0.3267 V | 0.422 us |
| tt | disabled | 0.4381 us | 0.4207 us | 0.1273 V | 0.1268 V | 0.416 us |
| ss_cold | in place | 0.6860 us | 0.6871 us | 0.2262 V | 0.2510 V | 0.627 us |
| ss_cold | disabled | 0.5541 us | 0.5603 us | 0.1085 V | 0.1224 V | 0.614 us |

Every case meets the 2 us limit. Without the kick the ring does not wait for it: the extracted core is not exactly symmetric, and its ring grows from enable on, so it has already reached 0.11 to 0.13 V across the sense stage when the kick node falls. With the kick in place the ring is held until the release and then needs 55 to 60 ns to reach 80 % of its swing. The kick therefore makes the simulated start-up later, by 0.04 to 0.06 us at tt and 0.13 us at ss_cold, and does not make it earlier as the design review expected (finding DR5).

The extracted netlist starts the ring from its own wiring asymmetry, which a matched layout keeps small and mismatch can cancel. A check run of the same target on the schematic core (commit 0aa6e0d, tt), whose ring is symmetric, read 1.5 uV across the sense stage at the kick node's release and a start-up of 0.634 us without the kick, so there the kick is what starts the ring quickly. No run with mismatch was made.

## 3. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Corner | With the kick | Kick disabled |
|---|---|---|
| tt | 115 s | 118 s |
| ss_cold | 100 s | 111 s |
