frisk-ring trim codes at 2.5 kOhm
* ------------------------------------------------------------------------------
* trim.sp    frequency at the codes that carry into every bit
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.param rs=2500

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 0

* trim bits and keeper boost, set while the transient is paused
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 0
vboosts boosts 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* One transient steps through the codes. Only adjacent codes are compared,
* and the solver's period error is common to them, so the step is 400 ps.
* Code 63 holds until 1 us (0.6 us of discard and 8 cycles at ss_cold). Every
* later code holds for the settling time and 7.5 of its periods, estimated
* from the last code's read: the read of six cycles needs seven at most, and
* no pause may fall inside a read, because each moves the ring's edges by
* picoseconds. The carry codes come first and the mismatch samples end after
* code 31, because only their steps are judged. The bottom plates of every
* array are written in bit order, sense stage first, for their lowest level.
.csparam mismatch={MC_MM_SWITCH}

.control
save v(sense_p) v(sense_n) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s) v(vdd)
save v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5) v(xdut.xt0n.b0) v(xdut.xt0n.b1) v(xdut.xt0n.b2) v(xdut.xt0n.b3) v(xdut.xt0n.b4) v(xdut.xt0n.b5) v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5) v(xdut.xt1n.b0) v(xdut.xt1n.b1) v(xdut.xt1n.b2) v(xdut.xt1n.b3) v(xdut.xt1n.b4) v(xdut.xt1n.b5) v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5) v(xdut.xt2n.b0) v(xdut.xt2n.b1) v(xdut.xt2n.b2) v(xdut.xt2n.b3) v(xdut.xt2n.b4) v(xdut.xt2n.b5)
let settle = 0.3e-6
let boost = 150e-9
let change = 10e-9
let from = change + 0.6e-6 + 2e-9
let stop = 1e-6
stop when time = $&change
tran 400p 19u
let vsup = v(vdd)[length(v(vdd)) - 1]

* The period grows by at most 62 % from code 63 to code 0 (ss_cold), so a
* period scaled from the last code's by that slope is never short.
let slope = 0.62 / 63
let previous = 63

* The first code is set 10 ns after code 0, as the logic sets its first code.
* Each read starts 2 ns after the settling time, which covers the sample
* where ringpost.tcl sees the new code.
foreach code 63 62 61 60 59 56 55 48 47 32 31 16 15 1 0
  * code and keeper boost
  let value = $code
  foreach bit 0 1 2 3 4 5
    let level = vsup * (floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  alter vboosts dc = $&vsup
  let boosted = change + boost
  delete all
  stop when time = $&boosted
  resume
  alter vboosts dc = 0

  * read window
  if value lt 63
    let stop = from + 7.5 * period * (1 + slope * (63 - value)) / (1 + slope * (63 - previous))
  end
  delete all
  stop when time = $&stop
  resume
  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=$&from
  meas tran tb when v(sense_p)=v(sense_n) rise=7 td=$&from
  let period = (tb - ta) / 6
  let previous = value
  let change = stop
  let from = change + settle + 2e-9
  if mismatch gt 0.5
    if value eq 31
      break
    end
  end
end

let code = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s))/v(vdd)
wrdata ring.txt v(sense_p)-v(sense_n) code
wrdata plates.txt code v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5) v(xdut.xt0n.b0) v(xdut.xt0n.b1) v(xdut.xt0n.b2) v(xdut.xt0n.b3) v(xdut.xt0n.b4) v(xdut.xt0n.b5) v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5) v(xdut.xt1n.b0) v(xdut.xt1n.b1) v(xdut.xt1n.b2) v(xdut.xt1n.b3) v(xdut.xt1n.b4) v(xdut.xt1n.b5) v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5) v(xdut.xt2n.b0) v(xdut.xt2n.b1) v(xdut.xt2n.b2) v(xdut.xt2n.b3) v(xdut.xt2n.b4) v(xdut.xt2n.b5)
.endc
.end
