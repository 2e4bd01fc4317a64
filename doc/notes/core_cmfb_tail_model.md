# CMFB tail drawn as an LVT device

## 1. Failure

The first extraction of the drawn core (`signoff extract signoff/frisk_core.toml frisk_core`) did not match the schematic. It counted 7 nfet_01v8 and 15 nfet_01v8_lvt devices against 10 and 12 in the schematic (parallel fingers as one), and three nets of the layout on nbias and vss had LVT fingers where the schematic has nfet_01v8.

## 2. Cause

The three CMFB amplifiers' tails were drawn in the same row, and from the same table entry, as their input pairs. The pair is nfet_01v8_lvt, while the tail (xm5 of frisk_cmfb, 8/1 in two fingers) is nfet_01v8.

## 3. Fix

The tail has its own entry in the device table, with the model of the schematic, and is drawn as a row of its own (DTTD) beside the pair (DABBAD). The extraction then matched, and so did the lvs check of `signoff run signoff/frisk_core.toml --only drc,lvs,pex`.
