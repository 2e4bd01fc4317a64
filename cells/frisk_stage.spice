* ------------------------------------------------------------------------------
* frisk_stage.spice    differential delay stage of the ring
* ------------------------------------------------------------------------------

.subckt frisk_stage vdd vss inp inn outp outn pgate nbias

* input pair
* 100/0.5 LVT at 62.5 uA sits near weak inversion (gm/Id about 17 at ff_hot),
* the same density as the bias core, so gm tracks 1/R of the bias
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=15.1 as=17.4 pd=110.4 ps=127.0
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=15.1 as=17.4 pd=110.4 ps=127.0

* loads, mirrored from the CMFB diode (8/0.5), ratio 6.25
xm3 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=58.7 ps=58.7
xm4 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=58.7 ps=58.7

* tail, 12.5 units of the bias diode
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=58.7 ps=58.7


.ends frisk_stage
