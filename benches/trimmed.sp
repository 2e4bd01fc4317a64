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

* The search runs inside one transient. It keeps the highest code whose ring
* runs at or below 20.3 MHz, the middle of the beat window, then tries the
* code above it and keeps whichever of the two runs nearer 20.3 MHz, so the
* beat lands within half a step of 300 kHz. Each trial is read over 10 cycles
* once 0.3 us have passed since its code was set (1.0 us for the first). When
* the code above is the last code tried, its read is reused.
.control
save v(sense_p) v(sense_n) v(beat) v(vdd) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s)
let window = 1.0e-6
let settled = 1.0e-6
let stop = settled + window
set found = 0
set best = 0
set trial = 32
set applied = 32
let index = 0
let pending = 1
stop when time = $&stop
stop when time = 10n
stop when time = 160n
* At 300 and 400 ps the mixer flip-flop gives false one-clock pulses that
* break the beat read, so the step stays at 200 ps.
tran 200p 19u
let vsup = v(vdd)[length(v(vdd)) - 1]
alter vt5 dc = $&vsup
alter vboosts dc = $&vsup
resume
alter vboosts dc = 0
resume

while pending
  * set the trial code, except for the first, which is set below
  if index gt 0
    let vsup = v(vdd)[length(v(vdd)) - 1]
    foreach bit 0 1 2 3 4 5
      let level = vsup * (floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1)))
      alter vt$bit dc = $&level
    end
    set applied = "$trial"
    let start = stop
    let settled = start + 0.3e-6
    let stop = start + window
    alter vboosts dc = $&vsup
    let boosted = start + 150e-9
    stop when time = $&boosted
    resume
    alter vboosts dc = 0
    stop when time = $&stop
    resume
  end

  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=$&settled
  meas tran tb when v(sense_p)=v(sense_n) rise=11 td=$&settled
  let fring = 10 / (tb - ta)
  echo trial code $trial at $&fring Hz

  * binary steps, then the code above the one found
  if index lt 6
    if fring le 20.3e6
      set found = "$trial"
      set best = "$&fring"
    end
  else
    if abs(fring - 20.3e6) lt abs($best - 20.3e6)
      set found = "$trial"
    end
  end
  let index = index + 1
  if index lt 6
    let next = $found + 2^(5 - index)
    set trial = "$&next"
  end
  * code 63 has no code above it, so it stays
  if index eq 6
    let next = $found + 1
    if next gt 63
      let next = $found
    end
    if next eq $trial
      if abs(fring - 20.3e6) lt abs($best - 20.3e6)
        set found = "$trial"
      end
      let pending = 0
    end
    set trial = "$&next"
  end
  if index gt 6
    let pending = 0
  end
end

* the code found, unless it is still set
let code = $found
print code
let vsup = v(vdd)[length(v(vdd)) - 1]
if $applied eq $found
  let kept = start
else
  foreach bit 0 1 2 3 4 5
    let level = vsup * (floor($found / 2^$bit) - 2 * floor($found / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  let kept = stop
  alter vboosts dc = $&vsup
  let boosted = stop + 150e-9
  stop when time = $&boosted
  resume
  alter vboosts dc = 0
end

* beat read
* The run stops once the beat has risen three times after the code's settle,
* which gives the two beat cycles of the read. 19 us stays the hard end, so a
* missing beat still ends the run, and the read then fails on too few edges.
let read = kept + 0.3e-6
let half = vsup / 2
let finish = 19e-6
let pace = 0.25e-6
let third = 0
while third eq 0
  let stop = stop + pace
  if stop lt finish - pace / 2
    stop when time = $&stop
  end
  resume
  meas tran third when v(beat)=$&half rise=3 td=$&read
  if time[length(time) - 1] ge finish - pace / 2
    break
  end
end

let trimcode = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s))/v(vdd)
wrdata ring.txt v(sense_p)-v(sense_n) trimcode
wrdata beat.txt v(beat) trimcode
.endc
.end
