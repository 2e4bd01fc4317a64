frisk-ring calibration logic in Icarus driving the whole block, reset to lock
* ------------------------------------------------------------------------------
* cosim.sp    frisk_cal on the transistor ring through d_cosim
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.param rs=2500 finish=100u reset_end=1.047u
.csparam supply={vdd}
.csparam finish={finish}
.csparam reset_end={reset_end}

* enable, reference and reset
* The ring runs within 0.47 us of en at tt and 0.34 us at ff_hot (startup
* row, 2.5 and 2.25 kOhm), so reset is released 0.95 us after en. The release
* falls in the low half of ref_clk, clear of the logic's sample.
vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd})
vstrain strain 0 0
vref refs 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vresets resets 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end+1n} 0)

* calibration logic
* Built by make cosim. Until the first clock edge its outputs are 0, so
* code 63 and boost follow code 0, as in the other benches.
.model logic_level adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pin_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model flag_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/frisk_cal_cosim.vvp"]

ainputs [ref_clk resets beat] [cal_clk cal_reset cal_beat] logic_level
acal [cal_clk cal_reset cal_beat]
+ [cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0 cal_boost cal_lock cal_no_lock] calibration
aoutputs [cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0 cal_boost]
+ [t5s t4s t3s t2s t1s t0s boosts] pin_drive
aflags [cal_lock cal_no_lock] [lock_flag no_lock_flag] flag_level

* pins as the block sees them, for the time each code reaches the ring
.model pin_level adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
apins [trim5 trim4 trim3 trim2 trim1 trim0 boost]
+ [pin_t5 pin_t4 pin_t3 pin_t2 pin_t1 pin_t0 pin_boost] pin_level

* The run stops at lock or no-lock, or at finish. After a lock it goes on
* until the beat has risen three times more, polled every 0.5 us, and the
* beat and the ring are read over those two beat periods.
.control
save v(beat) v(ring_clk) v(lock_flag) v(no_lock_flag)
save v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s)
let half = supply / 2
let release = reset_end + 0.5e-9
let pace = 0.5e-6
stop when v(lock_flag) > 0.5
stop when v(no_lock_flag) > 0.5

* XSPICE devices make ngspice drop trtol to 1. xtrtol keeps its default of 7,
* so the ring is integrated as in every other bench.
set xtrtol=7

* At 300 and 400 ps the mixer flip-flop gives false one-clock pulses that
* break the beat read, so the step stays at 200 ps.
tran 200p $&finish 0 200p

let last = length(time) - 1
let ended = time[last]
let lock = v(lock_flag)[last] gt 0.5
let no_lock = v(no_lock_flag)[last] gt 0.5
echo "lock = $&lock"
echo "no_lock = $&no_lock"
if lock or no_lock
  let search_us = (ended - release) * 1e6
  echo "search_us = $&search_us"
end

* code held on the pins at lock, and the beat after it
if lock
  let low_bits = v(t0s)[last] + 2*v(t1s)[last] + 4*v(t2s)[last]
  let code = (low_bits + 8*v(t3s)[last] + 16*v(t4s)[last] + 32*v(t5s)[last]) / supply
  echo "code = $&code"
  delete all
  let third = 0
  let stop = ended
  while third eq 0
    let stop = stop + pace
    if stop lt finish - pace / 2
      stop when time = $&stop
    end
    resume
    meas tran third when v(beat)=$&half rise=3 td=$&ended
    if time[length(time) - 1] ge finish - pace / 2
      break
    end
  end
  if third gt 0
    meas tran first when v(beat)=$&half rise=1 td=$&ended
    meas tran ring_first when v(ring_clk)=$&half rise=1 td=$&first
    meas tran ring_last when v(ring_clk)=$&half rise=41 td=$&first
    let beat_khz = 2 / (third - first) / 1e3
    let ring_mhz = 40 / (ring_last - ring_first) / 1e6
    echo "beat_khz = $&beat_khz"
    echo "ring_mhz = $&ring_mhz"
  end
end

let ended_us = time[length(time) - 1] * 1e6
echo "ended_us = $&ended_us"
eprvcd cal_clk cal_reset cal_beat cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0 cal_boost cal_lock cal_no_lock pin_t5 pin_t4 pin_t3 pin_t2 pin_t1 pin_t0 pin_boost > cosim.vcd
.endc
.end
