# Start-up injector left on

## 1. Failure

In the first start-up circuit the start node was pulled up by a pfet_01v8 of W = 0.42, L = 8 and pulled down by an LVT sense device of W = 2 on ref_gate. At the operating point the start node sat at 1.26 V at tt, so the injector kept feeding the reference side. The mirrored unit current read 11.44 uA instead of 11.22 uA at tt, and vcm read 0.965 V instead of 0.954 V at ff_hot.

## 2. Cause

The sense device could sink at most an eighth of the unit current (about 1.2 uA), no more than the pull-up delivered (near 1 uA), so the start node never came down.

## 3. Fix

The pull-up is now W = 0.42, L = 15 (0.4 to 0.6 uA over the corners) and the sense device W = 8 (half the reference device), so the start node rests within 10 mV of vss. Note that the same pull-up at L = 20 falls into a pfet_01v8 bin whose Pclm is negative at ss, which ngspice reports as a fatal model error once model checks are on.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.
