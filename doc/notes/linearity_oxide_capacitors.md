# Linearity bench on the oxide capacitors

## 1. Failures

Once every ring node carried its oxide capacitor, the linearity bench (`signoff sim signoff/frisk_ring.toml linearity --corner CORNER --samples 0`, extracted core of commit a53012d) failed twice.

- At tt, repeat_ps read 0.492 ps, against the 0.3 ps of row linearity_repeat (0.177 ps on the design before).
- At ff_hot the post stopped with "expected three sensor levels at half the step, found 1". ngspice 45 had ignored the stop set for the half-step transient after the reset, which ran on to its end at one sensor level. It did so in two runs, and again with those stops moved 5 ns away from the sweep's.

## 2. Causes

The first failure follows the PMOS model's body network. With ideal capacitors of the same value in place of the PMOS devices, in a scratch copy, the same deck read 0.146 ps at tt. At reltol 1e-4 in the deck it read 0.097 ps with the PMOS devices.

The cause of the ignored stop was not found. A deck cut down to the probe and the half-step part honoured the same stop, so it depends on the sweep that runs before it.

## 3. Fixes

Both linearity decks set reltol 1e-4. The half-step levels of the sign-off deck are three transients of their own, each ending with its read (files half_0.txt, half_4.txt and half_8.txt), so no stop is set after the reset. The half-step transients cost about as much as before, because each first level already waited the 0.6 us discard. In the clean-clone run of commit 0fc311c, repeat_ps read 0.078 ps at tt and 0.058 ps at ff_hot. The records deck linearity_half.sp keeps its stops and has not been run on the oxide capacitors.
