* ------------------------------------------------------------------------------
* frisk_cmfb.spice    common-mode amplifier of one ring stage
* ------------------------------------------------------------------------------

.subckt frisk_cmfb vdd vss ct vcm pgate nbias

* input pair
* near weak inversion, so the tail keeps 0.4 V at a 0.9 V input
xm1 d1 ct src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xm2 pgate vcm src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* diode loads
* the vcm side drives the stage loads: a high centre tap starves them
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* tail, 2 units
xm5 src nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3


.ends frisk_cmfb
