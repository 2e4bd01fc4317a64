# Forward-biased well in the saturation detector

## 1. Failure

With its body tied to its source (the cascode node), the LVT PMOS that detects the reference-side PMOS leaving saturation drew 29.5 uA from the supply at tt while enable was low, and it changed the start-up.

## 2. Cause

While enable is low, lag is pulled to vdd and the cascode node floats low. The drain junction of the detector then forward-biases into its own well, and the current flows through the reference-side cascode into ref_gate.

## 3. Fix

The detector well is tied to vdd. The body effect raises its threshold, so its width went from 4 to 8 um to keep the trip point on a supply ramp at about 85 % of the final current.

The figures here are from hand runs of benches/bias.sp at each corner, outside the sign-off run.

The detector was widened later to 24 um, which keeps ready on a supply ramp at 86 to 90 % of the final current once the lag comparator has more margin (note: Bias ready held low by a thin lag margin).
