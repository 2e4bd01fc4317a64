# Trim bench settling failed at ff_hot with plate keepers

## 1. Failure

With the plate keepers in frisk_trim, `signoff sim signoff/frisk_ring.toml trim --corner ff_hot --samples 0` stopped in its settling check: the halves of the 10-cycle window at code 63 differed by 2.43 ps against 2 ps. Read without the check, the windows after codes 47, 31 and 15 differed by 3.7, 8.6 and 5.4 ps, and every other window by less than 1.6 ps. The same bench passes with floating plates.

## 2. Cause

A bit that is switched in holds its plate at vss, but once its switch opens the plate follows the node from wherever the node was at that instant. The plate's mean then sits off vss by the node's distance from its own mean at the switch edge, which can be anything up to the plate swing (about 0.11 V at ff_hot). In a scratch transient at ff_hot that stepped the code from 32 to 31 at 1.5 us, the plates of bits 0 and 4 on the sense node were left 30 to 50 mV above vss and that of bit 4 on stage 1 30 to 60 mV below, and the period drifted 26 ps/us over the next microsecond. The windows that fail are those after which the most units go out (47, 31 and 15). With floating plates a positive offset stays put without touching the period, and a negative one is clamped by the switch junction within a few cycles.

## 3. Fix

Open. The keeper removes an offset with a time constant of about 1 us within the 1 % loss budget, and its loss depends on the offset. Possible fixes are a keeper whose loss does not depend on the plate level, or a switch release slow enough (microseconds) that the plate's mean stays at vss while the switch fades.
