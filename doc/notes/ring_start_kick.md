# Start kick left no differential state

## 1. Failure

The first kick was one NMOS switch holding sense_p low until the bias reported ready, released at once by an inverter. The startup bench at tt read 7 mV across the sense stage at release (release taken where the kick node falls through vdd/2), against the several hundred millivolts that the plan expects, and the ring then grew from that small state.

## 2. Cause

Two effects added up:
- The ring is an inverting loop with a DC gain near 27. Holding one node of a stage does not hold that stage's differential, because the loop drives the free node of the same stage after the held one. Moving the switch to r2n, an input of the sense stage, gave 6 uV for the same reason.
- ready rises when the bias core is up, about 30 ns before the stage loads and the CMFB loops have settled, so even a working kick would have been released too early.

## 3. Fix

The kick now holds reference stage 2 fully differential, r2n low through an NMOS and r2p high through a PMOS, so the loop can't undo it and the sense stage is fully steered. A dummy of each switch sits on the other node. When ready rises, a 0.42/4 NMOS on nbias (about 0.36 uA at tt) discharges a 50 fF MIM on the kick node, which lets go about 0.14 us after ready. The table below gives the sense-stage differential at release from the startup bench (signoff sim, startup, no mismatch).

| Corner | At 2.5 kOhm | At 2.25 kOhm | startup_us |
|---|---|---|---|
| tt | 0.333 V | 0.301 V | 0.40 |
| ff_hot | 0.477 V | 0.431 V | 0.27 |
