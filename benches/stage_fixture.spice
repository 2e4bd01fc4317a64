* ------------------------------------------------------------------------------
* stage_fixture.spice    sense stage alone, loaded as in the ring
* ------------------------------------------------------------------------------

* The sense stage at the ring's bias point, loaded by the sensor ({rs} a
* leg), its trim arrays at code 32 and the next stage, which carries its own
* load. The core is drawn, so the stage's schematic is the fixture. The
* including deck supplies vdd.
.include ../cells/frisk_stage.spice
.include ../cells/frisk_cmfb.spice
.include ../cells/frisk_load.spice

xgbias vdd 0 vdd gnbias gvcm gready gen_n frisk_bias
xgs    vdd 0 ginp ginn gop gon gpg gnbias frisk_stage
xgf    vdd 0 gct gvcm gpg gnbias frisk_cmfb
xgl    vdd 0 gop gon r1x r2x gpgl gnbias frisk_stage
xgfl   vdd 0 gcl gvcm gpgl gnbias frisk_cmfb
xgll   r1x r2x gcl 0 frisk_load
rgp    gop gct {rs}
rgn    gct gon {rs}
cgp    gop 0 0.5p
cgn    gon 0 0.5p
xghold vdd 0 gnbias 0 vdd vdd vdd vdd vdd 0 gh0 gh1 gh2 gh3 gh4 gh5 frisk_hold
xgtp   gop 0 vdd vdd vdd vdd vdd vdd 0 gh0 gh1 gh2 gh3 gh4 gh5 frisk_trim side=4.137
xgtn   gon 0 vdd vdd vdd vdd vdd vdd 0 gh0 gh1 gh2 gh3 gh4 gh5 frisk_trim side=4.137

* inputs at the output common mode
egcm  gcm  0   gop 0 0.5
egcm2 gcm2 gcm gon 0 0.5
vgp   ginp gcm2 dc 0 ac 0.5
vgn   ginn gcm2 dc 0 ac 0.5 180
