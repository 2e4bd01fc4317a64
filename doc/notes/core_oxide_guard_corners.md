# Oxide capacitor guard rings contacted on three sides

## 1. Failure

The first drawing of the ring nodes' oxide capacitors gave 28 errors in Magic's rule check of the core (`select top cell; drc check; drc catchup; drc list count total`): local interconnect contacts closer than 0.19 um (mcon.2) and metal1 narrower than 0.14 um (met1.1), two places on each of the six capacitors, all at the top corners of the guard ring.

## 2. Cause

Each capacitor was generated with the guard ring contacted to metal1 on its top and on both sides (viagt, viagl and viagr of the kit's PMOS generator). Where the top run meets a side run, the generator draws the two rows of contacts too close together and leaves a metal1 notch between their pads.

## 3. Fix

The guard ring is contacted on its top side only, where the sources and drains join it. The sides keep their local interconnect, which ties the well all round, and vss leaves the ring from the left end of its top side. Magic's rule check then found no error, and both decks of `signoff run signoff/frisk_core.toml` passed.
