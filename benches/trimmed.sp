frisk-ring binary trim search on transistors, then the whole block
* ------------------------------------------------------------------------------
* trimmed.sp    beat after a binary search of the trim code
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=0

vens ens 0 {vdd}
* the reference runs only in the last, whole-block run
.param clock=0
vref refs 0 pulse(0 {vdd*clock} 10n 1n 1n 24n 50n)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* The search keeps the highest code whose ring runs at or below 20.3 MHz,
* the middle of the beat window, then tries the code above it and keeps
* whichever of the two runs nearer 20.3 MHz, so the beat lands within half a
* step of 300 kHz. Each trial ring is read over 10 cycles after 1.5 us.
.control
save v(sense_p) v(sense_n) v(beat)
set found = 0
set best = 0
foreach bit 32 16 8 4 2 1
  let trial = $found + $bit
  set trial = "$&trial"
  alterparam code=$trial
  reset
  tran 200p 2.5u
  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=1.5u
  meas tran tb when v(sense_p)=v(sense_n) rise=11 td=1.5u
  let fring = 10/(tb - ta)
  if fring le 20.3e6
    set found = "$trial"
    set best = "$&fring"
  end
  echo trial code $trial at $&fring Hz
end
let above = $found + 1
if above le 63
  set trial = "$&above"
  alterparam code=$trial
  reset
  tran 200p 2.5u
  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=1.5u
  meas tran tb when v(sense_p)=v(sense_n) rise=11 td=1.5u
  let fring = 10/(tb - ta)
  if abs(fring - 20.3e6) lt abs($best - 20.3e6)
    set found = "$trial"
  end
  echo trial code $trial at $&fring Hz
end
let code = $found
print code

* the whole block at the code found, against the 20 MHz reference
alterparam code=$found
alterparam clock=1
reset
tran 200p 15u
wrdata ring.txt v(sense_p)-v(sense_n)
wrdata beat.txt v(beat)
.endc
.end
