# Start kick drew current with the block disabled

## 1. Failure

With en low the whole block drew 287.1 uA at tt, 220.0 uA at ss_cold and 340.3 uA at ff_hot, where leakage alone was expected. The figures are supply_ua of the disabled bench (`signoff sim signoff/frisk_ring.toml disabled --corner C --samples 0`), which holds en and ref_clk low at code 32 and takes the mean supply current from 1 to 2 us of a transient. No bench had read the disabled current before.

## 2. Cause

The kick's pull-up xmkp was gated by ready alone. The bias holds ready low while en is low, so the kick node stayed high and both switches held reference stage 2 fully differential, r2n at vss through xmk1 and r2p at vdd through xmk2. The current then flowed through the four 1.24 kOhm segments of that stage's load. nbias sits at vss in the disabled bias, so xmki, which releases the kick once ready rises, could not pull the node down either.

## 3. Fix

The kick node is now NOR(ready, en_n). A PMOS gated by en_n (xmke, W = 0.84, L = 0.15) sits in series with xmkp, and an NMOS gated by en_n (xmko, W = 0.42, L = 0.15) holds the node at vss while the block is disabled. en_n is the output of the bias's own enable inverter, which frisk_bias now brings out on a port after ready, and frisk_core takes it on a new port after ready. While enabled the kick works as before, and xmki still releases it 0.14 to 0.30 us after ready, depending on the corner.

Both devices are drawn beside the kick from the kit's generators, and en_n is labelled on metal3 beside ready. The core is 1.2 um wider, 35,059 um2 against 34,860 um2. `make extract` matched the layout to the schematic, Magic's full rules and the kit's KLayout deck found no violation, and the layout fault core_pair_drains_swapped still fails the match.

The table below gives the disabled bench before and after the change. The clocked figure (supply_clocked_ua) is the same read with ref_clk running at 20 MHz, which charges the input buffer and the flip-flop's clock.

| Corner | supply_ua before | supply_ua after | supply_clocked_ua before | supply_clocked_ua after |
|---|---|---|---|---|
| tt | 287.1 uA | 0.0013 uA | 287.8 uA | 0.66 uA |
| ss_cold | 220.0 uA | 0.0002 uA | 220.5 uA | 0.53 uA |
| ff_hot | 340.3 uA | 0.96 uA | 341.5 uA | 2.17 uA |

The table below gives the startup bench before and after the change (`signoff sim signoff/frisk_ring.toml startup --corner C --samples 0`). startup_us is the worse of 2.5 and 2.25 kOhm, and kick_v is the sense-stage differential at the kick's release at 2.5 kOhm. ready now rises 0.4 to 2.5 ns later and the kick lets go 1.2 to 3.4 ns later, so startup_us grows by 1.1 to 2.3 ns.

| Corner | startup_us before | startup_us after | kick_v before | kick_v after | Release after ready, after |
|---|---|---|---|---|---|
| tt | 0.4774 us | 0.4786 us | 0.3267 V | 0.3267 V | 0.205 us |
| ss_cold | 0.6873 us | 0.6896 us | 0.2510 V | 0.2510 V | 0.298 us |
| ff_hot | 0.3375 us | 0.3390 us | 0.4639 V | 0.4637 V | 0.135 us |

Every run simulated the extracted core with its fingers merged, with no mismatch.
