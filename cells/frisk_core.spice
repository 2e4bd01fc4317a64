* ------------------------------------------------------------------------------
* frisk_core.spice    three-stage ring with loads, CMFB and start kick
* ------------------------------------------------------------------------------

.subckt frisk_core vdd vss nbias vcm ready sense_p sense_n sense_ct r1p r1n r2p r2n

* sense stage
* crossed inputs give the loop its inversion
xs0 vdd vss r2n r2p sense_p sense_n pg0 nbias frisk_stage
xf0 vdd vss sense_ct vcm pg0 nbias frisk_cmfb
* the sensor's 0.5 pF of wiring and the limiter input on the reference
* nodes are taken off this MIM, so all three stages keep one RC
xc0p sense_p vss sky130_fd_pr__cap_mim_m3_1 w=46 l=41.2
xc0n sense_n vss sky130_fd_pr__cap_mim_m3_1 w=46 l=41.2

* reference stage 1
xs1 vdd vss sense_p sense_n r1p r1n pg1 nbias frisk_stage
xl1 r1p r1n ct1 vss frisk_load
xf1 vdd vss ct1 vcm pg1 nbias frisk_cmfb

* reference stage 2
xs2 vdd vss r1p r1n r2p r2n pg2 nbias frisk_stage
xl2 r2p r2n ct2 vss frisk_load
xf2 vdd vss ct2 vcm pg2 nbias frisk_cmfb

* start kick
* holds sense_p low against live loads until the bias is ready, so the ring
* starts from about I*R of differential state
xmki kick ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmkp kick ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xmk1 sense_p kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, held off, matches the kick's drain on sense_n
xmk2 sense_n vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring, estimated
cw0p sense_p vss 60f
cw0n sense_n vss 60f
cw1p r1p vss 60f
cw1n r1n vss 60f
cw2p r2p vss 60f
cw2n r2n vss 60f

.ends frisk_core
