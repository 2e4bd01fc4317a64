# Finger merge stopped on the lumped vss diffusion

## 1. Failure

With the oxide capacitors drawn, `make extract` stopped in the finger merge (tools/merge_fingers.tcl) with "can't use non-numeric string as operand of "+"". The extraction and its match to the schematic had passed.

## 2. Cause

Magic's netlist gives the diffusion area and perimeter of a net that no device terminal claims to the first terminal on that net that it writes, in SPICE's notation with a scale suffix. Before the oxide capacitors, that terminal on vss was a shorted dummy (as=149.4254 ps=1.07344k), which the merge drops before it reads any junction. The capacitors' sources and drains are on vss, and a finger of the r2n capacitor now comes first, with as=439.67639 ps=2.22804k. The merge added the junction values as plain numbers and could not read the suffix.

## 3. Fix

The merge reads the junction values with SPICE's scale suffixes. The r2n oxide capacitor then carries the lumped area, a mean of 44 um2 of source over its ten fingers. Its sources, drains and well are all on vss, so that junction has no bias and does not load the ring. `make extract` then ran through, and `signoff run signoff/frisk_core.toml` ended in SIGNOFF PASS.
