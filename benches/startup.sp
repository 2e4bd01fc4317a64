frisk-ring start-up from enable at 2.5 and 2.25 kOhm
* ------------------------------------------------------------------------------
* startup.sp    enable to oscillation and kick release
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=0

vens ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
vstrain strain 0 0
vref refs 0 0

* The kick and the limit cycle are read from waveforms, so a 400 ps step
* serves. The stage gain is the gain bench's.
.control
save v(sense_p) v(sense_n) v(xdut.ready) v(xdut.xcore.kick) v(en)
foreach r 2500 2250
  alterparam rs=$r
  reset
  tran 400p 2.5u
  wrdata start_r{$r}.txt v(sense_p)-v(sense_n) v(en) v(xdut.ready)
  meas tran t_en when v(en)={vdd/2} rise=1
  meas tran t_ready when v(xdut.ready)={vdd/2} rise=1
  meas tran t_release when v(xdut.xcore.kick)={vdd/2} fall=1
  let kick = v(sense_n) - v(sense_p)
  meas tran kick_v find kick at=t_release
  let ready_us = (t_ready - t_en)*1e6
  let release_us = (t_release - t_en)*1e6
  echo "ready_us_r$r = $&ready_us"
  echo "release_us_r$r = $&release_us"
  echo "kick_v_r$r = $&kick_v"
end
.endc
.end
