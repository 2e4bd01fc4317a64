# Extracted MIMs count their plate area twice

## 1. Failure

The extracted core runs 4.7 % slower than its schematic. At tt the sensitivity bench gave 19.04 and 18.94 MHz on the extracted core (`signoff run signoff/frisk_core.toml`) and 19.98 and 19.87 MHz on the schematic without wire loads (`signoff sim signoff/frisk_core.toml sensitivity --corner tt --samples 0 --schematic`). The extraction puts 248 to 334 fF of wiring capacitance on the six ring nodes (sense_p 248 fF, r2n 334 fF), where the schematic had estimated 60 fF.

## 2. Cause

A lone 46 by 46.35 um MIM from the kit's generator, extracted the same way in a scratch cell, gave 184 fF from its top plate to its bottom plate besides the capacitor device. That is the metal4 over metal3 overlap of the plate area (about 0.086 fF/um2). The capacitor layer lies between the two metals on the top plate's net, and the model of cap_mim_m3_1 already holds the plate capacitance, so about 4.3 % of each MIM is counted twice: some 184 fF on a reference node and 164 fF on a sense node. The remaining 65 to 150 fF a node is the wiring itself. r2p and r2n are the highest, because they also reach the start-kick switches and the ring's return lines under the core.

The single-finger devices also carry more drain diffusion than the schematic's shared fingers (29 um2 for each half of an input pair against 15.1 um2), which the device models take through ad and pd.

## 3. Fix

None in the layout, because the doubled overlap lies inside the kit's MIM cell and the extraction is the sign-off tool's. The sensitivity of the extracted core is 0.2657 at tt and 0.2780 at ss_cold, against 0.2668 at tt on the schematic. The trim window rows of frisk_ring will see the slower ring once that configuration simulates the extracted core, and must be judged there.
