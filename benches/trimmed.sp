frisk-ring binary trim search on transistors, then the whole block
* ------------------------------------------------------------------------------
* trimmed.sp    beat after a binary search of the trim code
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.param rs=2500

vens ens 0 {vdd}
vstrain strain 0 0

* trim bits, code 32 first, then set by the search while the transient is
* paused
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 0

* keeper boost for 150 ns after every code that the search sets, the first
* (32) at 10 ns after code 0
vboosts boosts 0 0

* The reference runs from the start, so the beat of the last trial is already
* live when the search keeps that code.
vref refs 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* The search runs inside one transient. The period is linear in the units
* switched in, so the rings at codes 48 and 16 place the code nearest
* 20.3 MHz, the middle of the beat window. That code and the neighbour on the
* side of 20.3 MHz are read, and the nearer of the two is kept, so the beat
* lands within half a step of 300 kHz. Each read takes 10 cycles once 0.3 us
* have passed since its code was set (0.6 us for the first).
.control
save v(sense_p) v(sense_n) v(beat) v(vdd) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s)
let target = 20.3e6
let window = 1.1e-6
let settled = 0.6e-6
let stop = 1.5e-6
stop when time = $&stop
stop when time = 10n
stop when time = 160n
* At 300 and 400 ps the mixer flip-flop gives false one-clock pulses that
* break the beat read, so the step stays at 200 ps.
tran 200p 19u

let index = 0
let codes = vector(4)
let rings = vector(4)
let codes[0] = 48
let codes[1] = 16
while index lt 4
  * set the trial code, the first 10 ns after code 0
  let vsup = v(vdd)[length(v(vdd)) - 1]
  let trial = codes[index]
  foreach bit 0 1 2 3 4 5
    let level = vsup * (floor(trial / 2^$bit) - 2 * floor(trial / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  alter vboosts dc = $&vsup
  if index eq 0
    resume
  else
    let start = stop
    let settled = start + 0.3e-6
    let stop = start + window
    let boosted = start + 150e-9
    stop when time = $&boosted
    stop when time = $&stop
    resume
  end
  alter vboosts dc = 0
  resume

  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=$&settled
  meas tran tb when v(sense_p)=v(sense_n) rise=11 td=$&settled
  let ring = 10 / (tb - ta)
  let rings[index] = ring
  echo trial code $&trial at $&ring Hz

  * the code placed by the two rings, then its neighbour towards 20.3 MHz
  if index eq 1
    let slope = (1 / rings[1] - 1 / rings[0]) / 32
    let placed = floor(48.5 - (1 / target - 1 / rings[0]) / slope)
    let codes[2] = placed
    if placed gt 63
      let codes[2] = 63
    end
    if placed lt 0
      let codes[2] = 0
    end
  end
  if index eq 2
    let codes[3] = codes[2] + 1
    if rings[2] gt target
      let codes[3] = codes[2] - 1
    end
    if codes[3] gt 63
      let codes[3] = 62
    end
    if codes[3] lt 0
      let codes[3] = 1
    end
  end
  let index = index + 1
end

* the nearer of the last two, set again unless it is the one still applied
let found = codes[3]
let kept = start
if abs(rings[2] - target) lt abs(rings[3] - target)
  let found = codes[2]
  let vsup = v(vdd)[length(v(vdd)) - 1]
  foreach bit 0 1 2 3 4 5
    let level = vsup * (floor(found / 2^$bit) - 2 * floor(found / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  let kept = stop
  alter vboosts dc = $&vsup
  let boosted = stop + 150e-9
  stop when time = $&boosted
  resume
  alter vboosts dc = 0
end
let code = found
print code

* beat read
* The run stops once the beat has risen twice after the code's settle, which
* gives the beat period of the read. 19 us stays the hard end, so a
* missing beat still ends the run, and the read then fails on too few edges.
let read = kept + 0.3e-6
let half = vsup / 2
let finish = 19e-6
let pace = 0.25e-6
let second = 0
while second eq 0
  let stop = stop + pace
  if stop lt finish - pace / 2
    stop when time = $&stop
  end
  resume
  meas tran second when v(beat)=$&half rise=2 td=$&read
  if time[length(time) - 1] ge finish - pace / 2
    break
  end
end

let trimcode = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s))/v(vdd)
wrdata ring.txt v(sense_p)-v(sense_n) trimcode
wrdata beat.txt v(beat) trimcode
.endc
.end
