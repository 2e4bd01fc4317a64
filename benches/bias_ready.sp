frisk_bias ready after enable and supply ramps, with its decision margins
* ------------------------------------------------------------------------------
* bias_ready.sp    bias ready timing and comparator margins
* ------------------------------------------------------------------------------

.include ../cells/frisk_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bias_load.spice

.param vdd=1.8

* --------------------------------------------------------------------------
* Case a: enable step at 20 ns
* --------------------------------------------------------------------------
vblock_a block_a  0 {vdd}
ven_a    en_src_a 0 pwl(0 0 20n 0 21n {vdd})
xbuf_a   en_src_a 0 0 block_a block_a en_a sky130_fd_sc_hd__buf_2
xbias_a  block_a 0 en_a nbias_a vcm_a ready_a en_n_a frisk_bias
xload_a  block_a nbias_a vcm_a ready_a unit_a block_a bias_load
vunit_a  block_a unit_a 0

* --------------------------------------------------------------------------
* Case b: enable step at 0.2 us
* --------------------------------------------------------------------------
vblock_b block_b  0 {vdd}
ven_b    en_src_b 0 pwl(0 0 0.2u 0 0.201u {vdd})
xbuf_b   en_src_b 0 0 block_b block_b en_b sky130_fd_sc_hd__buf_2
xbias_b  block_b 0 en_b nbias_b vcm_b ready_b en_n_b frisk_bias
xload_b  block_b nbias_b vcm_b ready_b unit_b block_b bias_load
vunit_b  block_b unit_b 0

* --------------------------------------------------------------------------
* Case c: 20 us supply ramp, enable tied high
* --------------------------------------------------------------------------
vblock_c block_c  0 pwl(0 0 20u {vdd})
xbuf_c   block_c 0 0 block_c block_c en_c sky130_fd_sc_hd__buf_2
xbias_c  block_c 0 en_c nbias_c vcm_c ready_c en_n_c frisk_bias
xload_c  block_c nbias_c vcm_c ready_c unit_c block_c bias_load
vunit_c  block_c unit_c 0

* --------------------------------------------------------------------------
* Case d: 1 us supply ramp, enable tied high
* --------------------------------------------------------------------------
vblock_d block_d  0 pwl(0 0 1u {vdd})
xbuf_d   block_d 0 0 block_d block_d en_d sky130_fd_sc_hd__buf_2
xbias_d  block_d 0 en_d nbias_d vcm_d ready_d en_n_d frisk_bias
xload_d  block_d nbias_d vcm_d ready_d unit_d block_d bias_load
vunit_d  block_d unit_d 0

* --------------------------------------------------------------------------
* Case e: enabled and powered from the operating point
* --------------------------------------------------------------------------
vblock_e block_e  0 {vdd}
xbuf_e   block_e 0 0 block_e block_e en_e sky130_fd_sc_hd__buf_2
xbias_e  block_e 0 en_e nbias_e vcm_e ready_e en_n_e frisk_bias
xload_e  block_e nbias_e vcm_e ready_e unit_e block_e bias_load
vunit_e  block_e unit_e 0

* --------------------------------------------------------------------------
* Decision margins
* --------------------------------------------------------------------------
* lag and compare are held at the switching points of their readers, and
* ready_n high keeps both hysteresis switches open, so each comparator's
* two currents are read in the settled loop as they stand before ready.
* The sources reach the cell's inner nodes by their hierarchical names.
vblock_m block_m  0 {vdd}
xbuf_m   block_m 0 0 block_m block_m en_m sky130_fd_sc_hd__buf_2
xbias_m  block_m 0 en_m nbias_m vcm_m ready_m en_n_m frisk_bias
xload_m  block_m nbias_m vcm_m ready_m unit_m block_m bias_load
vunit_m  block_m unit_m 0

* lag inverter and the NAND's compare input, each with its input on its output
xtrip_ln lag_trip lag_trip 0       0       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrip_lp lag_trip lag_trip block_m block_m sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrip_n1 cmp_trip cmp_trip trip_mid 0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrip_n2 trip_mid block_m 0        0       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrip_p1 cmp_trip cmp_trip block_m block_m sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrip_p2 cmp_trip block_m  block_m block_m sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

ehold_l  xbias_m.lag     0 lag_trip 0 1
ehold_c  xbias_m.compare 0 cmp_trip 0 1
vhold_r  xbias_m.ready_n 0 {vdd}

.save all
+ @m.xbias_m.xlag_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_m.xlag_hys.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_m.xlag_p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias_m.xlag_sat.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias_m.xlag_off.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias_m.xcmp_p.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias_m.xhys_sw.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias_m.xcmp_n.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias_m.xcmp_off.msky130_fd_pr__nfet_01v8[id]

.tran 5n 25u

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
* iu_ua is the lone W = 4 unit with its drain at vdd, as in the bias bench
.meas tran i_unit     avg i(vunit_b) from=2.5u to=3u
.meas tran iu_ua      param='i_unit*1e6'
.meas tran vcm_v      avg v(vcm_b) from=2.5u to=3u

.meas tran t_en_a     when v(en_a)='vdd/2' rise=1
.meas tran t_ready_a  when v(ready_a)='vdd/2' rise=1
.meas tran i_ready_a  find i(vunit_a) when v(ready_a)='vdd/2' rise=1
.meas tran ready_early_us  param='(t_ready_a-t_en_a)*1e6'
.meas tran ready_early_pct param='i_ready_a/i_unit*100'

.meas tran t_en_b     when v(en_b)='vdd/2' rise=1
.meas tran t_ready_b  when v(ready_b)='vdd/2' rise=1
.meas tran i_ready_b  find i(vunit_b) when v(ready_b)='vdd/2' rise=1
.meas tran ready_us   param='(t_ready_b-t_en_b)*1e6'
.meas tran ready_pct  param='i_ready_b/i_unit*100'

.meas tran t_ready_c  when v(ready_c)='vdd/2' rise=1
.meas tran i_ready_c  find i(vunit_c) when v(ready_c)='vdd/2' rise=1
.meas tran ready_ramp_vdd  find v(block_c) when v(ready_c)='vdd/2' rise=1
.meas tran ready_ramp_pct  param='i_ready_c/i_unit*100'

.meas tran t_ready_d  when v(ready_d)='vdd/2' rise=1
.meas tran i_ready_d  find i(vunit_d) when v(ready_d)='vdd/2' rise=1
.meas tran ready_fast_ramp_us  param='t_ready_d*1e6'
.meas tran ready_fast_ramp_pct param='i_ready_d/i_unit*100'

* ready must rise in every case and stay high
.meas tran ready_op_v     find v(ready_e) at=5n
.meas tran low_a          min v(ready_a) from=2u to=25u
.meas tran low_b          min v(ready_b) from=2u to=25u
.meas tran low_c          min v(ready_c) from=21u to=25u
.meas tran low_d          min v(ready_d) from=2u to=25u
.meas tran low_e          min v(ready_e) from=5n to=25u
.meas tran ready_settled_v param='min(min(min(low_a, low_b), min(low_c, low_d)), low_e)'

* lag decision: the three-unit stack against its pull-ups
.meas tran i_lag_1    avg @m.xbias_m.xlag_1.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
.meas tran i_lag_hys  avg @m.xbias_m.xlag_hys.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
.meas tran i_lag_p    avg @m.xbias_m.xlag_p.msky130_fd_pr__pfet_01v8_lvt[id] from=2.5u to=3u
.meas tran i_lag_sat  avg @m.xbias_m.xlag_sat.msky130_fd_pr__pfet_01v8_lvt[id] from=2.5u to=3u
.meas tran i_lag_off  avg @m.xbias_m.xlag_off.msky130_fd_pr__pfet_01v8[id] from=2.5u to=3u
.meas tran lag_trip_v avg v(lag_trip) from=2.5u to=3u
.meas tran lag_stack_ua  param='(i_lag_1+i_lag_hys)*1e6'
.meas tran lag_pull_ua   param='i_lag_p*1e6'
.meas tran lag_sat_ua    param='i_lag_sat*1e6'
.meas tran lag_margin_pct param='((i_lag_1+i_lag_hys)/(i_lag_p+i_lag_sat+i_lag_off)-1)*100'

* compare decision: the mirror copy against the wide-unit replica
.meas tran i_cmp_p    avg @m.xbias_m.xcmp_p.msky130_fd_pr__pfet_01v8_lvt[id] from=2.5u to=3u
.meas tran i_hys_sw   avg @m.xbias_m.xhys_sw.msky130_fd_pr__pfet_01v8[id] from=2.5u to=3u
.meas tran i_cmp_n    avg @m.xbias_m.xcmp_n.msky130_fd_pr__nfet_01v8_lvt[id] from=2.5u to=3u
.meas tran i_cmp_off  avg @m.xbias_m.xcmp_off.msky130_fd_pr__nfet_01v8[id] from=2.5u to=3u
.meas tran cmp_trip_v avg v(cmp_trip) from=2.5u to=3u
.meas tran compare_margin_pct param='((i_cmp_p+i_hys_sw)/(i_cmp_n+i_cmp_off)-1)*100'

.end
