# Trim range lost its top end at ss_cold with plate keepers

## 1. Failure

With the plate keepers in frisk_trim, `signoff sim signoff/frisk_ring.toml trim_ends --corner ss_cold --samples 0` read 20.593 MHz for code 63 at 2.75 kOhm, against the project's limit of 20.6 MHz (20.75 MHz before).

## 2. Cause

With every bit out, an array now loads its node with 87 fF at ss_cold instead of 24 fF. About two thirds of the increase is the keeper gate, coupled to the node through two capacitor units, and the rest is the keepers' drains on the plates. On a node of about 5 pF that slows code 63 by about 1.2 %, more than the 0.7 % margin that the end point had.

## 3. Fix

Open. The keeper's gate capacitance can shrink with shorter fingers and a smaller replica, and the fixed MIMs of the core can give back the capacitance that the keepers add.
