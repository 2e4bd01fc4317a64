* ------------------------------------------------------------------------------
* frisk_core.spice    three-stage ring with loads, CMFB and start kick
* ------------------------------------------------------------------------------

.subckt frisk_core vdd vss nbias vcm ready en_n sense_p sense_n sense_ct r1p r1n r2p r2n

* sense stage
* crossed inputs give the loop its inversion
xs0 vdd vss r2n r2p sense_p sense_n pg0 nbias frisk_stage
xf0 vdd vss sense_ct vcm pg0 nbias frisk_cmfb
* The sense node carries 0.71 of a reference node's capacitance, sensor
* wiring and extracted parasitics included, so the sense stage sets more of
* the loop's phase: sensitivity 0.283 against 0.255 at ff_hot with equal
* nodes. Its trim arrays use a unit scaled alike.
* The MIM and oxide share the node as on the reference nodes.
xc0p sense_p vss sky130_fd_pr__cap_mim_m3_1 w=46 l=16.22
xc0n sense_n vss sky130_fd_pr__cap_mim_m3_1 w=46 l=16.22
xv0p vss sense_p vss vss sky130_fd_pr__pfet_01v8 w=38.5 l=4 nf=7 ad=5.58 as=6.38 pd=47.0 ps=53.8
xv0n vss sense_n vss vss sky130_fd_pr__pfet_01v8 w=38.5 l=4 nf=7 ad=5.58 as=6.38 pd=47.0 ps=53.8

* reference stage 1
xs1 vdd vss sense_p sense_n r1p r1n pg1 nbias frisk_stage
xl1 r1p r1n ct1 vss frisk_load
xf1 vdd vss ct1 vcm pg1 nbias frisk_cmfb

* reference stage 2
xs2 vdd vss r1p r1n r2p r2n pg2 nbias frisk_stage
xl2 r2p r2n ct2 vss frisk_load
xf2 vdd vss ct2 vcm pg2 nbias frisk_cmfb

* start kick
* Holds reference stage 2 fully differential while enabled and not yet
* ready, so the ring starts from about I*R. A switch on one node alone is
* undone by the ring's own DC feedback. About 0.36 uA from nbias lets the
* kick go some 0.15 us after ready, once the loads have settled.
* The kick node is NOR(ready, en_n). While disabled nbias sits at vss and
* xmki is off, so xmko holds the node low and the load draws no current.
xmke kick_en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xmkp kick ready kick_en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xmko kick en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmki kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xcki kick vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmbn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmbp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xmk1 r2n kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2 r2p kickb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies, held off, match the kick drains on the other node
xmd1 r2p vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 r2n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58


.ends frisk_core
