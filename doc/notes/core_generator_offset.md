# Generator transistors sit off their cell centre

## 1. Failure

Magic's rule check of the first drawn core found 34 metal1 spacing errors (met1.2), all at the start-kick dummy xmd1, where a metal1 bridge ties the gate contact to the source strip.

## 2. Cause

With the gate contact on one side only (topc 1 botc 0 for the NMOS rows, topc 0 botc 1 for the PMOS rows), the kit's generator centres its cell on the diffusion together with the gate contact and, for a PMOS, the well. The diffusion of an NMOS finger lies 0.155 um below the centre of the cell's bounding box, and that of a PMOS finger 0.095 um above it, for every width and length used here. The row procedure placed each cell by its bounding box as if the diffusion were centred, so the bridge met the drain strip. The same offset left the gate stubs of the NMOS rows overlapping their gate contacts by 0.025 um only, which the extraction still connected and the rule check did not flag.

## 3. Fix

The row procedure moves each cell by that offset, so the diffusion edges fall where the buses and rails assume. Magic's check then found no error, and both decks of `signoff run signoff/frisk_core.toml --only drc,lvs,pex` passed.
