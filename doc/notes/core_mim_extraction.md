# Extracted MIMs count their plate area twice

## 1. Failure

The extracted core runs 4.7 % slower than its schematic. At tt the sensitivity bench gave 19.04 and 18.94 MHz on the extracted core (`signoff run signoff/frisk_core.toml`) and 19.98 and 19.87 MHz on the schematic without wire loads (`signoff sim signoff/frisk_core.toml sensitivity --corner tt --samples 0 --schematic`). The extraction puts 248 to 334 fF of wiring capacitance on the six ring nodes (sense_p 248 fF, r2n 334 fF), where the schematic had estimated 60 fF.

## 2. Cause

Magic's extraction with the kit's rules counts the metal4 over metal3 overlap under each MIM's top plate as a capacitor between the two plates, beside the capacitor device. The capacitor layer lies between the two metals on the top plate's net, and the model of cap_mim_m3_1 already holds the plate capacitance, so the overlap is counted twice. The kit's technology file gives it 84.03 aF/um2 (defaultoverlap allm4 metal4 allm3 metal3 in the extraction style that signoff uses), 4.2 % of the MIM's 2.0 fF/um2.

Each of the core's three MIM sizes was drawn alone from the kit's generator in a scratch cell, flattened and extracted with the commands of signoff's extraction (ext2spice lvs, cthresh 0, no resistance). The table below compares the capacitor that each extraction put between the two plates with the coefficient times the drawn area.

| MIM | w by l (um) | Area (um2) | Extracted between the plates (fF) | 84.03 aF/um2 times area (fF) | Remainder (fF) |
|---|---|---|---|---|---|
| reference load | 46 by 49.8 | 2290.8 | 198.05 | 192.50 | 5.55 |
| sense | 46 by 28.77 | 1323.4 | 114.78 | 111.21 | 3.57 |
| start kick | 5 by 5 | 25.0 | 2.61 | 2.10 | 0.51 |

The area term is 97 % of the extracted capacitor on the two large MIMs. The remainder grows with the plate's perimeter (0.024 to 0.029 fF/um), as the extraction's fringe term at the plate's edge does.

The single-finger devices also carry more drain diffusion than the schematic's shared fingers (29 um2 for each half of an input pair against 15.1 um2), which the device models take through ad and pd.

## 3. Fix

The finger merge (tools/merge_fingers.tcl, run by `make extract`) removes the overlap. It reads the coefficient from the kit's technology file, multiplies it by the drawn w and l of every cap_mim_m3_1 of the extraction, and subtracts the sum over the MIMs on a pair of nets from the extracted capacitor between that pair. It stops when the coefficient is missing, or when a pair has no capacitor or one smaller than its overlap, and it lists what it removed from each pair in its output and in the netlist's header. The plate edges' remainder and every other capacitor are kept as extracted. The netlist that sign-off simulates in both configurations (build/layout/frisk_core_merged.spice) therefore carries the correction. signoff still matches it to the schematic, and it holds 1289 fF of wiring against the 2284 fF that Magic finds, above the half that signoff requires.

The table below gives the correction on each pair, for the core as drawn at commit 4468a81.

| Pair | Extracted (fF) | Removed (fF) | Kept (fF) |
|---|---|---|---|
| r1p and vss | 210.84 | 192.50 | 18.34 |
| r1n and vss | 221.14 | 192.50 | 28.64 |
| r2p and vss | 225.38 | 192.50 | 32.88 |
| r2n and vss | 228.93 | 192.50 | 36.43 |
| sense_p and vss | 125.91 | 111.21 | 14.70 |
| sense_n and vss | 135.08 | 111.21 | 23.87 |
| kick and vss | 7.61 | 2.10 | 5.51 |

The capacitance that remains from a ring node to vss is 15 to 36 fF. r2p and r2n carry the most, because they also reach the start-kick switches and the ring's return lines under the core.

The corrected ring is faster. The trim-ends bench (`signoff sim signoff/frisk_ring.toml trim_ends --corner CORNER --samples 0`, trim arrays of commit 4468a81) gave the figures in the table below, so the bottom of the trim range at ff_hot is missed once the overlap is removed.

| Row | Corner | Limit | Overlap kept | Overlap removed |
|---|---|---|---|---|
| trim_top_ss_cold | ss_cold | at least 20.6 MHz | 20.947 MHz | 21.609 MHz |
| trim_bottom_ff_hot | ff_hot | at most 20.4 MHz | 20.138 MHz | 20.636 MHz |

`merge_fingers.tcl -keep-overlap` writes the uncorrected netlist, and `make -j2 mim-overlap` runs the trim-ends bench at ss_cold and ff_hot on a scratch copy of the project that simulates it (build/mim_overlap), with the logs under build/records/mim_overlap.

On the trim as re-centred on the corrected netlist (note on the trim coverage on the corrected extraction), `make -j2 mim-overlap` at commit 8b0ac7e read 20.31 MHz for code 63 at ss_cold and 19.666 MHz for code 0 at ff_hot on the uncorrected netlist, against 20.940 and 20.147 MHz on the corrected one (commit 054c930). Magic's netlist would therefore miss the top end of the coverage at ss_cold. The netlist that sign-off simulates is the corrected one.
