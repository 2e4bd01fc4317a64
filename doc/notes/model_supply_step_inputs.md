# Model supply step with the inputs left at the old supply

The model bench used to read its supply term after stepping vdd by 0.18 V inside the transient with `alter vdd`. The enable, trim and boost sources were written as `{vdd}`, so they stayed at the supply of the deck's header, 0.18 V away from the new rail. The figures of the note on the model's supply term read at code 63 (-0.11 %/V at code 63 and -0.30 %/V at code 32 at tt, and a positive term at code 63 at ss_cold) came from such runs.

Cause: with en 0.18 V below vdd, the PMOS switches of frisk_bias that take en on their gates (xoff_p on the mirror, xlag_off on the lag node) are left 0.18 V short of off, and at a step down the inputs sit above the rail. The first exploration of the supply terms, which stepped from 1.62 V up to 1.98 V the same way, put ff_hot 2 % off its own fit at 1.98 V.

Fix: the model bench's enable, code and boost pass through kit buffers (sky130_fd_sc_hd__buf_2) powered from the vdd node, so they follow every supply step at the rail, as the chip's logic does. With them the supply residuals hold the third supply within 0.03 % at every corner (model bench, make model-params).
