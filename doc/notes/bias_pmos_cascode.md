# Bias mirror ratio pushed by the supply

## 1. Failure

With the NMOS cascodes in place the unit current of frisk_bias still rose by 3.6 % at tt, 5.2 % at ss_cold and 2.6 % at ff_hot between 1.62 and 1.98 V. This pushed the ring's frequency to 2.02 %/V at ss_cold, against the specification's 2 %/V.

## 2. Cause

The drain of xp_ref sat on the cascode node, which is fixed from vss, while xp_diode sat at its own Vsg below vdd. The supply therefore changed the Vsd of xp_ref alone, by 0.36 V over the range. The pfet_01v8_lvt at L = 2 gains about 7 %/V in saturation at ss_cold, and a beta multiplier with K = 4 turns a mirror ratio error into about three times that error in its current. xp_bias, with its drain on the nbias diode, added the same slope once more at the output.

## 3. Fix

Each mirror branch that sets a current (xp_ref, xp_diode, xp_bias and xp_vcm) has an LVT cascode of L = 0.75 under it, and xp_diode takes its gate from the drain of its cascode. The cascode gate pcas comes from a weak diode (W = 1, L = 4) fed with Iu/4 from ref_gate, so every cascoded mirror device works at the same Vsd whatever the supply. The ready detector's copies stay plain, because compare and lag must pull up to vdd.

The headroom is set by the reference branch, whose NMOS cascode node sits 0.43 V below vdd at ss_cold and 1.62 V. The table below gives the Vsd of xp_ref and the Vds of its cascode at 1.62 V, with the saturation voltage reported by the model.

| Corner | xp_ref Vsd | xpc_ref Vds | xpc_ref Vdsat |
|---|---|---|---|
| tt | 0.38 V | 0.17 V | 0.13 V |
| ss_cold | 0.26 V | 0.16 V | 0.09 V |
| ff_hot | 0.52 V | 0.17 V | 0.20 V |

A DC sweep of frisk_bias alone from 1.62 to 1.98 V, with one W = 4 unit on nbias and its drain held at 0.9 V, gives the change of the unit current in the table below.

| Corner | Before, 1.62 V | Before, 1.98 V | Before | After, 1.62 V | After, 1.98 V | After |
|---|---|---|---|---|---|---|
| tt | 10.01 uA | 10.37 uA | 3.6 % | 9.95 uA | 10.00 uA | 0.51 % |
| ss_cold | 7.37 uA | 7.75 uA | 5.2 % | 7.52 uA | 7.58 uA | 0.84 % |
| ff_hot | 14.48 uA | 14.86 uA | 2.6 % | 14.34 uA | 14.42 uA | 0.60 % |

Most of what is left comes from the drain-induced barrier lowering of the cascodes, whose length sets it. At ss_cold the change is 0.91 % with L = 0.5 and 0.60 % with W = 32 and L = 1, but the larger devices made the current overshoot after enable (see the note on bias overshoot with large PMOS cascodes). vcm now moves by 1.3 to 2.4 mV over the supply range instead of 9 to 10 mV.

The table below gives the bias testbench figures of the final cell at each corner's own supply, beside those of the cell before the change.

| Figure | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| startup_us | 0.202 | 0.209 | 0.322 | 0.321 | 0.143 | 0.145 |
| iu_ua | 10.83 | 10.61 | 7.83 | 7.99 | 15.73 | 15.27 |
| vcm_v | 0.885 | 0.882 | 0.889 | 0.895 | 0.907 | 0.899 |
| supply_ua | 37.4 | 39.4 | 26.9 | 29.3 | 54.8 | 57.2 |
| ready_pct | 98.5 | 100.1 | 98.2 | 99.5 | 98.4 | 100.1 |
| ready_ramp_pct | 84.4 | 88.6 | 84.4 | 90.0 | 85.0 | 87.3 |

iu_ua is the lone W = 4 unit with its drain at vdd. It fell by 2 to 3 % at tt and ff_hot and rose by 2 % at ss_cold, because the old xp_bias copied Iu at a larger Vsd than its diode. The Iu/4 branch that biases pcas adds 2 uA to the supply current at tt.

The DC figures are from hand runs of the sweep at each corner's process and temperature, under the project's ngspice settings (ngbehavior=hsa). The testbench figures are from `signoff sim signoff/frisk_ring.toml bias --corner C --samples 0`.
