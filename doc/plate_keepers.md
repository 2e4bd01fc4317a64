# Trim plate keepers

A switched-out trim bit's bottom plate follows its ring node through the MIM. frisk_trim holds every such plate above vss with a keeper (an NMOS follower from vdd), whose gate line frisk_hold sets to a holding level while the bit is out and to vss while it is in, and boost raises the level for 150 ns at every code change so that a released plate lands above it. This record shows the keepers through a start, a release of 31 units and the MSB's return, at the three sign-off corners, and bounds the drift that the floating plates of the first version showed at room temperature.

## 1. Runs

Both benches simulate the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch, through records/frisk_ring.toml (reltol 1e-4). The release runs recorded here were made from commit 4048755 and the floating-plate runs from commit db98434. The table below gives the commands.

| Record | Command | What it runs |
|---|---|---|
| Plate release | `make -j3 release` (`signoff sim records/frisk_ring.toml release --corner CORNER --samples 0`) | benches/release.sp: en rises at 0.2 us with code 32 and boost held to 1 us, code 31 at 2 us (31 units released, the MSB switched in) and code 32 at 12 us (the MSB switched in again), each with 150 ns of boost, 13 us at 400 ps |
| Floating plates | `make floating-plates` (the floating bench at tt in a copy under build/floating_plates with the keepers taken out) | benches/floating.sp: code 32 from the start, the six MSB plates set at 0 V in the operating point, then again at their pumped level, half their swing above vss, 6 us each at 400 ps |

## 2. Release of 31 units

The table below gives the period after code 31 is set, read in windows of 0.5 us from 0.5 to 10 us after the change, with the largest difference from the last window. The plates of the sense stage and of both reference stages are read over the last 0.5 us before the MSB's return, and every saved plate and the node r2p over the whole run, start and kick included.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Period, 0.5 to 1 us after the change | 51178.09 ps | 61049.05 ps | 42211.54 ps |
| Period, 9.5 to 10 us after the change | 51178.07 ps | 61048.61 ps | 42211.73 ps |
| Largest window against the last (drift_ps) | 0.09 ps | 0.44 ps | 0.25 ps |
| Lowest switched-out plate at rest (rest_min_v) | 0.343 V | 0.224 V | 0.533 V |
| Highest plate voltage of the run (plate_max_v) | 0.843 V | 1.014 V | 1.242 V |
| Highest voltage of r2p, kick included (node_max_v) | 1.544 V | 1.386 V | 1.969 V |
| Supply | 1.80 V | 1.62 V | 1.98 V |
| Common-mode dip of reference stage 1 at the MSB's return (cm_dip_v) | 0.104 V | 0.075 V | 0.142 V |
| Ring periods without exactly one ring_clk edge after the return (missed_edges) | 0 | 0 | 0 |

The period holds within 0.44 ps (7 ppm) from 0.5 us to 10 us after the release at every corner, where the floating plates of the first version crept by 70 ps over 3 us at ff_hot. No plate and no node rises above the supply, and no plate falls to vss. The limiter gives one clean edge a ring period through the MSB's return at every corner, ss_cold included, where its input common mode is lowest.

## 3. Floating plates of the first version

At 27 C the off switch conducts about 200 times less on a negative peak than at 125 C, so plates that float pump themselves up over about a millisecond, too slowly for a bench to follow. The two runs below hold code 32 from the start and set the six MSB plates, in the operating point, at 0 V and at their pumped level (half their swing of 0.152 V), then read the period in 0.5 us windows from 1 us. These runs were made from commit db98434.

| Plates in the operating point | Period at 5.5 to 6 us | Drift, 2 to 6 us | Plate mean (stage 1, last microsecond) |
|---|---|---|---|
| 0 V | 50787.59 ps | +0.029 ps/us | 0.155 V |
| 0.076 V, the pumped level | 50784.89 ps | +0.011 ps/us | 0.231 V |

Once the ring runs, each plate's mean sits 0.155 V above its level in the operating point, because the node's running mean lies above its operating point, so neither run reaches vss on its negative peaks within 6 us. The two runs hold their plates 76 mV apart, the rise that pumping gives a plate whose peaks start at vss, and their periods differ by 2.7 ps (53 ppm). That bounds the room-temperature drift that the keepers remove from the first version: about 2.7 ps, spread over about a millisecond, against a drift rate below 0.03 ps/us in either run. The keepers matter at the hot corner, where the same pumping takes microseconds.
