* ------------------------------------------------------------------------------
* frisk_trim.spice    6-bit binary MIM trim array for one node
* ------------------------------------------------------------------------------

* on0..on5 high switches a bit's capacitance in. Every bit is built from
* square units of side um and its switch scales with it, so Ron*C is the
* same for every bit: 0.5/0.15 per unit. The unit follows its node's fixed
* capacitance (4.845 um, 47 fF on a reference node, 4.08 um on the sense
* node), so every node's capacitance scales alike with the code.

.subckt frisk_trim out vss on0 on1 on2 on3 on4 on5 side=4.845

* capacitors, top plate on the ring node
xc0 out b0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=1 m=1
xc1 out b1 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=2 m=2
xc2 out b2 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=4 m=4
xc3 out b3 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=8 m=8
xc4 out b4 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=16 m=16
xc5 out b5 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=32 m=32

* bottom-plate switches
* MSB at 16 um: about 50 Ohm at every corner, Ron*C near 0.07 ns against
* 14 ns of stage RC
xm0 b0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1 b1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 b2 on2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 b3 on3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm4 b4 on4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xm5 b5 on5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9

.ends frisk_trim
