* ------------------------------------------------------------------------------
* frisk_ring.spice    resistance-to-frequency front end, top level
* ------------------------------------------------------------------------------

.subckt frisk_ring vdd vss en trim5 trim4 trim3 trim2 trim1 trim0 boost
+ sense_p sense_n sense_ct ref_clk ring_clk beat

* bias and ring
xbias vdd vss en nbias vcm ready en_n frisk_bias
xcore vdd vss nbias vcm ready en_n sense_p sense_n sense_ct r1p r1n r2p r2n frisk_core

* trim decode
* a trim bit of 0 switches its capacitance in, so code 63 is the fastest
xinv0 trim0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_2
xinv1 trim1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_2
xinv2 trim2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_2
xinv3 trim3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_2
xinv4 trim4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_2
xinv5 trim5 vss vss vdd vdd on5 sky130_fd_sc_hd__inv_2

* trim arrays, one on every stage output
xhold vdd vss nbias boost on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_hold
xt0p sense_p vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim side=4.137
xt0n sense_n vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim side=4.137
xt1p r1p vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim
xt1n r1n vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim
xt2p r2p vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim
xt2n r2n vss vdd on0 on1 on2 on3 on4 on5 hold0 hold1 hold2 hold3 hold4 hold5 frisk_trim

* readout
* the limiter's dummy input sits on reference stage 1
xlim vdd vss r2p r2n r1p r1n nbias lim frisk_limiter
xbufr lim vss vss vdd vdd ring_clk sky130_fd_sc_hd__buf_2
xbufd lim vss vss vdd vdd dmix sky130_fd_sc_hd__buf_1
xbufc ref_clk vss vss vdd vdd cmix sky130_fd_sc_hd__clkbuf_2
xmix cmix dmix vss vss vdd vdd beat sky130_fd_sc_hd__dfxtp_1

* wiring, estimated
cw1 lim vss 5f
cw2 cmix vss 5f
cw3 dmix vss 5f

.ends frisk_ring
