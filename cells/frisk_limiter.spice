* ------------------------------------------------------------------------------
* frisk_limiter.spice    ring to CMOS limiter with dummy input load
* ------------------------------------------------------------------------------

.subckt frisk_limiter vdd vss inp inn dinp dinn nbias out

* input pair
* 10/0.25 LVT keeps the tail above 0.15 V at 0.85 V input common mode at
* ss_cold. Its area trades offset (4.9 mV sigma of the 5.6 mV total) against
* an input capacitance near 22 fF.
xm1 stage1_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 stage1_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* tail, 5 units of the bias diode
xm3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* diode loads
* LVT for headroom at ss_cold, long for matching, gain near 3.8
xm4 stage1_p stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 stage1_n stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* neutralization
* Overlap-only devices (off at every corner) from each input to the in-phase
* load node cancel most of the pair's gate-drain Miller charge, which would
* otherwise add 3 to 5 fF to each input. Half the pair width, both edges.
xm6 stage1_p inp stage1_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7 stage1_n inn stage1_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output mirrors, ratio 4 to the loads
xm8 mirror stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm9 stage2 stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* return mirror, 0.5 long for matching at 100 uA
xm10 mirror mirror foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm11 stage2 mirror foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output inverters
* out edges near 0.1 ns (20 to 80 %) into the buf_2 input and 20 fF. PMOS at
* 0.18 length, because 0.15 leaks 0.2 uA/um at ff_hot when off.
xm12 outb stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm13 outb stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm14 out outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* enable from nbias
* One bias unit pulls hold low against a 1.4 uA PMOS whenever nbias is up,
* so no enable port is needed. Minimum inverter, it only switches at enable.
xm16 hold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm18 enable hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm19 enable hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* disable
* The LVT output mirrors still leak about 0.3 uA at ff_hot with zero gate
* drive. The footer cuts that path and the pull-up parks stage2 high, so out
* is high while nbias is at vss. Keep the footer on the NMOS side, because a
* PMOS header couples stage2 back into the load nodes and unbalances the
* input capacitance. The 10/0.15 footer drops 10 mV at tt (30 mV peak at
* ff_hot), and the minimum pull-up has only leakage to overcome.
xm20 foot enable vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm21 stage2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummy load for reference stage 1
* Same devices as the input pair, channel held at vss so that the gate sits in
* inversion at 0.9 V and draws no current
xm22 vss dinp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm23 vss dinn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* wiring, estimated
cw1  inp      vss 2f
cw2  inn      vss 2f
cw3  dinp     vss 2f
cw4  dinn     vss 2f
cw5  tail     vss 2f
cw6  stage1_p vss 3f
cw7  stage1_n vss 3f
cw8  mirror   vss 2f
cw9  stage2   vss 2f
cw10 outb     vss 1f
cw11 out      vss 5f

.ends frisk_limiter
