frisk_bias start-up, reference and supply bench
* ------------------------------------------------------------------------------
* bias.sp    bias start-up from enable and from a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/frisk_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bias_load.spice

.param vdd=1.8

* --------------------------------------------------------------------------
* Case a: enable step at 0.2 us
* --------------------------------------------------------------------------
vblock_a block_a  0 {vdd}
vlogic_a logic_a  0 {vdd}
vload_a  load_a   0 {vdd}
ven_a    en_src_a 0 pwl(0 0 0.2u 0 0.201u {vdd})
xbuf_a   en_src_a 0 0 logic_a logic_a en_a sky130_fd_sc_hd__buf_2
xbias_a  block_a 0 en_a nbias_a vcm_a ready_a en_n_a frisk_bias
xload_a  load_a nbias_a vcm_a ready_a unit_a logic_a bias_load
vunit_a  load_a unit_a 0

* --------------------------------------------------------------------------
* Case b: supply ramp, enable tied high
* --------------------------------------------------------------------------
vblock_b block_b  0 pwl(0 0 20u {vdd})
vlogic_b logic_b  0 pwl(0 0 20u {vdd})
vload_b  load_b   0 pwl(0 0 20u {vdd})
xbuf_b   logic_b 0 0 logic_b logic_b en_b sky130_fd_sc_hd__buf_2
xbias_b  block_b 0 en_b nbias_b vcm_b ready_b en_n_b frisk_bias
xload_b  load_b nbias_b vcm_b ready_b unit_b logic_b bias_load
vunit_b  load_b unit_b 0

* --------------------------------------------------------------------------
* Reference copy
* --------------------------------------------------------------------------
* Enabled and powered from the operating point on, so its unit current is
* the final value that both cases settle to. The settling figures assume
* no mismatch, because the copy draws its own devices.
vref     ref 0 {vdd}
xbuf_r   ref 0 0 ref ref en_r sky130_fd_sc_hd__buf_2
xbias_r  ref 0 en_r nbias_r vcm_r ready_r en_n_r frisk_bias
xload_r  ref nbias_r vcm_r ready_r unit_r ref bias_load
vunit_r  ref unit_r 0

* a 5 ns step reads the start-up 1 % sooner than a 1 ns step (tt)
.tran 5n 25u

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.meas tran t_en       when v(en_a)='vdd/2' rise=1
.meas tran t_ramp     when v(block_b)='0.9*vdd' rise=1
.meas tran t_settle_a when par('abs(i(vunit_a)/i(vunit_r)-1)')=0.05 cross=last
.meas tran t_settle_b when par('abs(i(vunit_b)/i(vunit_r)-1)')=0.05 cross=last
.meas tran startup_en_us   param='(t_settle_a-t_en)*1e6'
.meas tran startup_ramp_us param='(t_settle_b-t_ramp)*1e6'
.meas tran startup_us      param='max(startup_en_us, startup_ramp_us)'

* iu_ua is the lone W = 4 unit with its drain at vdd, which reads about
* 8 % above the diode current because of channel-length modulation.
.meas tran i_unit     avg i(vunit_a) from=2.5u to=3u
.meas tran iu_ua      param='i_unit*1e6'
.meas tran vcm_v      avg v(vcm_a) from=2.5u to=3u
.meas tran i_block    avg i(vblock_a) from=2.5u to=3u
.meas tran supply_ua  param='-i_block*1e6'
.meas tran i_off      avg i(vblock_a) from=0.1u to=0.19u
.meas tran off_na     param='-i_off*1e9'

.meas tran t_ready    when v(ready_a)='vdd/2' rise=1
.meas tran ready_us   param='(t_ready-t_en)*1e6'
.meas tran i_ready    find i(vunit_a) when v(ready_a)='vdd/2' rise=1
.meas tran ready_pct  param='i_ready/i_unit*100'
.meas tran i_ready_b  find i(vunit_b) when v(ready_b)='vdd/2' rise=1
.meas tran ready_ramp_pct param='i_ready_b/i_unit*100'

.end
