# Via enclosure and MIM spacing in the first drawn core

## 1. Failure

Magic's rule check of the first drawn core found, besides the errors of the generator offset:
- 2,284 metal1 enclosures of via1 short in one direction (via.5a) and 32 of metal2 around via2 (via2.4a),
- 24 spacings from a MIM to unrelated metal3 under 1.34 um (capm.11),
- 3 n-well enclosures of the well tap under 0.18 um (diff/tap.10), at the left edge of the core.

## 2. Cause

The vias were drawn as bare squares of the contact's minimum size. A 0.26 um via1 on a 0.23 um source or drain strip leaves no metal1 reaching past the via on two opposite sides, which the rule asks for. The metal3 lines of outp and outn ended 0.8 um below the capacitor of the lower MIM, and the n-well stopped exactly where the tap strip starts.

## 3. Fix

Every via now gets a pad of the metal below, 0.1 um longer up and down, and one of the metal above, 0.1 um longer left and right. The MIM slots start 1 um higher (48.5 um), which leaves 1.8 um between the metal3 lines and the capacitor, and the n-well reaches 0.5 um past the ends of the tap strip.

The MIM slots are 58.4 um long, which holds a MIM a quarter longer than the load MIM. `signoff run signoff/frisk_core.toml` gives frisk_core.area_um2 = 34136 (210 by 162.55 um). A sense MIM a quarter longer (46 by 51.69 um) was drawn in a scratch copy, with the schematic changed to match: nothing else moved, both decks and LVS passed, and the top edge rose by 5.4 um (35257 um2).
