* ------------------------------------------------------------------------------
* frisk_hold.spice    keeper gate levels of the trim arrays
* ------------------------------------------------------------------------------

* hold0..hold5 drive the plate keepers of every array: at level while a bit
* is out, at vss while it is in. boost lifts level for the release.

.subckt frisk_hold vdd vss nbias boost on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5

* replica current
* one unit of the bias diode, 10 uA, and nothing once en is low
xmn  mirror nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd mirror mirror vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmps level  mirror vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica keeper
* A keeper at rest carries only its plate's leakage, so it sits below the
* replica's Vgs and its plate above vss. The replica is LVT, which sets every
* plate about 0.15 V lower than a replica of the keeper itself would: a
* plate switched in dumps its charge on the ring node, and at ss_cold the
* ring took 0.35 us to recover from a dump of 15 units at 0.4 V.
xrep level level lift vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost
* 40 kOhm lifts level by about 0.4 V, shorted unless boost is high
xrl  lift vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xsw  lift boost_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn  boost_n boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp  boost_n boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcl  level vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate drivers, supplied from level
xp0 hold0 on0 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 hold0 on0 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 hold1 on1 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 hold1 on1 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 hold2 on2 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 hold2 on2 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 hold3 on3 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 hold3 on3 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 hold4 on4 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 hold4 on4 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5 hold5 on5 level vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5 hold5 on5 vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends frisk_hold
