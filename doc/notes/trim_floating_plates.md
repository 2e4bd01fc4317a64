# Ring period drifts at ff_hot for microseconds after the start

## 1. Failure

At ff_hot the half-window settling check failed on benches that were settled at tt and ss_cold: 2.25 ps between the halves of 16 cycles at code 63 (trim_ends), and 2.0 ps between halves of 10 cycles at code 32 (sensitivity). The period rose by 70 ps over 3 us, still rising at the end.

## 2. Cause

The bottom plates of the switched-out trim bits float. Each negative peak of the ring swing pulls a plate below ground and forward-biases its switch's drain junction, which charges the plate up until the peaks barely conduct. At 125 C the junctions conduct enough that this takes about a microsecond, and the period follows the plates. Thin-oxide switches 0.5 um long and thick-oxide switches drifted the same way in a scratch run, which points at the junction and not at channel leakage. Resistors of equal time constant (200 ns) from every plate to ground removed the drift, but the loss they add lowers the stage gain by 3.4 % at code 63.

## 3. Fix

The keepers that held the plate at vss failed, and the table below gives each attempt, its figure and the note that records it.

| Attempt | Result at ff_hot, code 63, halves of 20 cycles after 1.5 us | Note |
|---|---|---|
| floating plates, as built | 2.60 ps (7.95 ps/us) | this note |
| weak-inversion keeper, fixed gate | 7.16 ps, period 0.8 % longer | Plate keeper with a fixed gate pumped the plates |
| keeper gate following the node through two units | 3.86 ps, and code changes leave plates 30 to 60 mV off vss | Trim bench settling failed at ff_hot with plate keepers; Ring benches start every trim plate off vss |
| 16 MOhm ideal resistor a unit (analysis only, no kit device) | 0.20 ps | Trim bench settling failed at ff_hot with plate keepers |
| LVT NMOS 0.42/1 a unit with its gate on the plate, so that the plate leaks alike above and below vss | 6.20 ps against 2.85 ps floating in the same run, period 1.5 % longer | this note |

Every one of them left the plate's negative peaks below vss, where the off switch's channel conducts (6.4 nA for the MSB's switch at -0.11 V at ff and 125 C, against 0.73 nA at +0.3 V). A linear keeper would work, but 16 MOhm a unit is about 49,000 squares of the kit's res_high_po (325 ohm/sq), and its loss times its settling time is fixed at 63 C_u R_L, about 7 ns, whatever its value.

The fix holds every switched-out plate above vss by more than its swing. Each plate has an NMOS follower from vdd (the keeper, 0.42/0.5) whose gate line sits at a holding level while its bit is out and at vss while it is in (frisk_hold drives the six gate lines of all six arrays, from a replica on the bias). A follower alone charges a released plate with a logarithmic tail, I = C nVt / t, so the calibration logic raises the holding level by about 0.4 V (boost) for 150 ns at every code change. The plate then lands above the level, and once boost falls the keeper is off by exp(dV/nVt) and only balances the off switch's leakage.

The table below gives the result, from runs of commit 054c930 on the extracted core with the trim re-centred.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Largest difference of the half windows over the 15 codes of the trim bench, read 0.3 us after each change | 0.47 ps | 1.18 ps | 0.44 ps | `signoff sim signoff/frisk_ring.toml trim --corner C --samples 0` |
| Lowest switched-out plate in those windows (plate_min_v) | 0.285 V | 0.164 V | 0.455 V | same |

The plan's alternative, a precharge of every released plate to a rail while boost is high, was run once against the overdrive. A copy of commit 324e907 kept the keepers at their level, gave each plate an NMOS switch (0.42 to 1.68 um wide) to a rail of 10 uA into 45 kOhm, and closed the switches of the switched-out bits while boost was high, through a NOR gate a bit in frisk_hold. The release bench (`signoff sim records/frisk_ring.toml release --corner C --samples 0` in that copy) read a drift of 38.8 ps at ss_cold and 24.9 ps at ff_hot between 0.5 and 10 us after the release, against 0.44 and 0.25 ps with the overdrive (record Trim plate keepers), and at ss_cold the plates fell to -15 mV. The rail does not follow the keepers' level over the corners, so the plates were left below it and the keepers charged them with the slow tail after all. The copy also took a fifth more CPU (448 against 372 s at ss_cold), so the overdrive was kept.

The 1.18 ps at ss_cold is the step placement at 400 ps over 3-cycle half windows, as the periods cycle by cycle show (note on the trim bench at ss_cold after a plate dump). The release record (`make -j3 release`) reads the period in 0.5 us windows to 10 us after 31 units are released. Every ring bench now reads after 0.6 us at one settling tolerance of 2 ps between half windows (the linearity bench, which runs on uniform steps, 1 ps), and the sensitivity benches read -1 % and +1 % only, without the averaged third level.
