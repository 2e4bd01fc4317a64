* ------------------------------------------------------------------------------
* frisk_trim.spice    6-bit binary MIM trim array for one node
* ------------------------------------------------------------------------------

* on0..on5 high switches a bit's capacitance in. Every bit is built from
* square units of side um and its switch scales with it, so Ron*C is the
* same for every bit: 0.5/0.15 per unit. The unit follows its node's fixed
* capacitance, so every node's capacitance scales alike with the code.

.subckt frisk_trim out vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5
+ side=4.913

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

* plate keepers
* Followers from vdd hold a switched-out plate above vss by more than its
* swing, so the off switch never conducts on a negative peak. One size for
* every bit: even the MSB plate charges in nanoseconds, and the tail of the
* charge does not depend on the width.
xk0 vdd hold0 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 vdd hold1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 vdd hold2 b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 vdd hold3 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk4 vdd hold4 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk5 vdd hold5 b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated until the arrays are drawn
* Each unit's bottom plate is metal3 0.2 um wider than the capacitor on every
* side (12.37 aF/um2 and 40.99 aF/um of edge to the substrate in the kit's
* extraction rules), with 0.2 fF of strap to its switch and 0.5 fF a bit.
* The top plates are joined in metal4, about 0.3 fF a unit, and 5 fF more
* reach the ring node.
.param plate={12.37e-18*(side+0.4)*(side+0.4) + 4*40.99e-18*(side+0.4) + 0.2e-15}
cw0 b0  vss {1*plate + 0.5e-15}
cw1 b1  vss {2*plate + 0.5e-15}
cw2 b2  vss {4*plate + 0.5e-15}
cw3 b3  vss {8*plate + 0.5e-15}
cw4 b4  vss {16*plate + 0.5e-15}
cw5 b5  vss {32*plate + 0.5e-15}
cwt out vss {63*0.3e-15 + 5e-15}

.ends frisk_trim
