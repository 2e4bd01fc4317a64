frisk-ring whole block, beat against 20 MHz at code 37
* ------------------------------------------------------------------------------
* whole.sp    beat of the whole block at a fixed code
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=37 release=1

vens ens 0 {vdd}
vstrain strain 0 0
vref refs 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* The run stops once the beat has risen twice after 0.6 us, which gives the
* beat period of the read. It is first looked at 2 us later, one beat period
* at the top of the window. 12 us stays the hard end, so a missing
* beat still ends the run, and the read then fails on too few edges.
.control
save v(sense_p) v(sense_n) v(beat) v(vdd)
let read = 0.6e-6
let finish = 12e-6
let pace = 0.25e-6
let stop = read + 2e-6
stop when time = $&stop
* At 300 and 400 ps the mixer flip-flop gives false one-clock pulses that
* break the beat read, so the step stays at 200 ps.
tran 200p 12u

let half = v(vdd)[0] / 2
let second = 0
meas tran second when v(beat)=$&half rise=2 td=$&read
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

wrdata ring.txt v(sense_p)-v(sense_n)
wrdata beat.txt v(beat)
.endc
.end
