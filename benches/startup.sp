frisk-ring start-up from enable at 2.5 and 2.25 kOhm, and stage gain
* ------------------------------------------------------------------------------
* startup.sp    enable to oscillation, kick release, stage gain
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32

vens ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
vstrain strain 0 0
vref refs 0 0

* gain fixture: the sense stage alone at the ring's bias point, loaded by
* the sensor, its trim arrays at code 32 and the next stage, which carries
* its own load. The core is drawn, so the stage's schematic is the fixture.
.include ../cells/frisk_stage.spice
.include ../cells/frisk_cmfb.spice
.include ../cells/frisk_load.spice
xgbias vdd 0 vdd gnbias gvcm gready frisk_bias
xgs vdd 0 ginp ginn gop gon gpg gnbias frisk_stage
xgf vdd 0 gct gvcm gpg gnbias frisk_cmfb
xgl vdd 0 gop gon r1x r2x gpgl gnbias frisk_stage
xgfl vdd 0 gcl gvcm gpgl gnbias frisk_cmfb
xgll r1x r2x gcl 0 frisk_load
rgp gop gct {rs}
rgn gct gon {rs}
cgp gop 0 0.5p
cgn gon 0 0.5p
xgtp gop 0 vdd vdd vdd vdd vdd 0 frisk_trim side=4.08
xgtn gon 0 vdd vdd vdd vdd vdd 0 frisk_trim side=4.08
egcm gcm 0 gop 0 0.5
egcm2 gcm2 gcm gon 0 0.5
vgp ginp gcm2 dc 0 ac 0.5
vgn ginn gcm2 dc 0 ac 0.5 180

.control
save v(sense_p) v(sense_n) v(xdut.ready) v(xdut.xcore.kick) v(en) v(gop) v(gon)
foreach r 2500 2250
  alterparam rs=$r
  reset
  tran 100p 3u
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
  ac dec 1 1k 10k
  let gd = mag(v(gop) - v(gon))
  meas ac gain find gd at=1k
  echo "stage_gain_r$r = $&gain"
end
.endc
.end
