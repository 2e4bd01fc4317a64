* ------------------------------------------------------------------------------
* frisk_bias.spice    constant-gm bias, start-up, vcm and ready
* ------------------------------------------------------------------------------

.subckt frisk_bias vdd vss en nbias vcm ready en_n

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xen_n    en_n       en         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic inverter
xen_p    en_n       en         vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.24  as=0.24  pd=2.26  ps=2.26  $ logic inverter
cwire_en en_n       vss        10f                                                                                              $ wire estimate, out to the start kick

* --------------------------------------------------------------------------
* Beta multiplier
* --------------------------------------------------------------------------
* reference and K = 4 wide devices
xref     ref_gate   ref_gate   vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ ring pair current density at Iu
xwide_a  wide_drain ref_gate   degen      vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ one of four units, K = 4
xwide_b  wide_drain ref_gate   degen      vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ one of four units, K = 4
xwide_c  wide_drain ref_gate   degen      vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ one of four units, K = 4
xwide_d  wide_drain ref_gate   degen      vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ one of four units, K = 4
xrbias   degen      vss        vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor, 5.2 kOhm sets Iu = 10 uA

* The cascodes hold both core drains near ref_gate, which removes the
* short-channel supply push of the L = 0.5 devices (Iu moved 10 % over the
* supply range without them).
xcas_ref cascode    cascode    ref_gate   vss  sky130_fd_pr__nfet_01v8_lvt  w=32   l=0.5       ad=9.28  as=9.28  pd=64.58 ps=64.58 $ wide for a low cascode gate
xcas_wid mirror     cascode    wide_drain vss  sky130_fd_pr__nfet_01v8_lvt  w=32   l=0.5       ad=9.28  as=9.28  pd=64.58 ps=64.58 $ same density as xcas_ref

* PMOS mirror, W = 4 fingers throughout
xp_ref   ref_top    mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=2    nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu, 4 um fingers match the W = 4 copies
xp_diode wide_top   mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=2    nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu, long L for output resistance
xp_bias  bias_top   mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=2    nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu into the nbias diode

* PMOS cascodes
* pcas holds every cascoded mirror drain at the same Vsd below vdd, so
* the mirror ratio no longer follows the supply. xp_diode takes its gate
* from the drain of xpc_dio. At ss_cold and 1.62 V xpc_ref keeps 0.16 V
* of Vds against a saturation voltage of 0.09 V. The ready detector's
* copies stay plain because compare and lag must pull up to vdd.
xpc_ref  cascode    pcas       ref_top    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.75 nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu
xpc_dio  mirror     pcas       wide_top   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.75 nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu, low-voltage cascode diode
xpc_bias nbias      pcas       bias_top   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.75 nf=4 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ Iu into the nbias diode
xpcb_p   pcas       pcas       vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=4         ad=0.29  as=0.29  pd=2.58  ps=2.58  $ Iu/4, weak diode sets the mirror Vsd
xpcb_n   pcas       ref_gate   vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ Iu/4, quarter of the reference device

* --------------------------------------------------------------------------
* Bias output
* --------------------------------------------------------------------------
xnbias   nbias      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ unit of every mirror in the ring
cwire_nb nbias      vss        100f                                                                                             $ wire estimate, route across the core

* --------------------------------------------------------------------------
* Common-mode reference
* --------------------------------------------------------------------------
* vcm is the diode's Vgs plus Iu/4 times 12 units. The narrow diode falls
* with temperature about as fast as the Iu*R term rises, so tt, ss_cold
* and ff_hot land within 25 mV of each other.
xp_vcm   vcm_top    mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ Iu/4, one mirror finger
xpc_vcm  vcm        pcas       vcm_top    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.75      ad=1.16  as=1.16  pd=8.58  ps=8.58  $ cascode, one finger
xrvcm_1  vcm        vcm_1      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor, ratio to xrbias
xrvcm_2  vcm_1      vcm_2      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_3  vcm_2      vcm_3      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_4  vcm_3      vcm_4      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_5  vcm_4      vcm_5      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_6  vcm_5      vcm_6      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_7  vcm_6      vcm_7      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_8  vcm_7      vcm_8      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_9  vcm_8      vcm_9      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_10 vcm_9      vcm_10     vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_11 vcm_10     vcm_11     vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrvcm_12 vcm_11     vcm_diode  vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xnvcm    vcm_diode  vcm_diode  vss        vss  sky130_fd_pr__nfet_01v8      w=1    l=1         ad=0.29  as=0.29  pd=2.58  ps=2.58  $ narrow for the CTAT slope that cancels Iu*R
xcvcm    vcm        vss                        sky130_fd_pr__cap_mim_m3_1   w=10   l=10                                         $ 0.2 pF against CMFB kickback
cwire_cm vcm        vss        50f                                                                                              $ wire estimate

* --------------------------------------------------------------------------
* Disable
* --------------------------------------------------------------------------
xoff_p   mirror     en         vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.24  as=0.24  pd=2.26  ps=2.26  $ switch
xoff_ref ref_gate   en_n       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch
xoff_nb  nbias      en_n       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ discharges 2.5 pF of mirror gates in ns

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* start stays high while ref_gate carries less than about 1 uA, and the
* injector then feeds the cascode node, so the zero-current state never
* holds. Injecting on the reference side keeps the ready comparator low
* until the injector has let go.
xst_pull start      en_n       vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=15        ad=0.12  as=0.12  pd=1.42  ps=1.42  $ weak, 0.4 uA; L = 20 has a bad Pclm bin at ss
xst_sens start      ref_gate   vss        vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ Iu/2 capacity, beats the pull-up near 10 % of Iu
xst_off  start      en_n       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch
xst_invn start_n    start      vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic inverter
xst_invp start_n    start      vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.24  as=0.24  pd=2.26  ps=2.26  $ logic inverter
xst_inj  cascode    start_n    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=2         ad=0.12  as=0.12  pd=1.42  ps=1.42  $ 3 to 9 uA kick, limited by L

* --------------------------------------------------------------------------
* Ready detector
* --------------------------------------------------------------------------
* loop settled: compare rises once the mirror copy (Iu/4) outruns a
* replica of one wide unit on 7 units. The replica sinks 0.8 of it in
* steady state and more while the injector lifts ref_gate.
xcmp_p   compare    mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ Iu/4, one mirror finger
xcmp_n   compare    ref_gate   cmp_src    vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5       ad=4.64  as=4.64  pd=32.58 ps=32.58 $ replica of one wide unit
xrcmp_1  cmp_src    cmp_1      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor, seven leave 25 % margin
xrcmp_2  cmp_1      cmp_2      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrcmp_3  cmp_2      cmp_3      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrcmp_4  cmp_3      cmp_4      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrcmp_5  cmp_4      cmp_5      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrcmp_6  cmp_5      cmp_6      vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xrcmp_7  cmp_6      vss        vss             sky130_fd_pr__res_high_po    w=1.41 l=21.5                                       $ unit resistor
xhys_src hysteresis mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2         ad=0.29  as=0.29  pd=2.58  ps=2.58  $ about Iu/20 extra once ready
xhys_sw  compare    ready_n    hysteresis vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch
xcmp_off compare    en_n       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch

* output settled: the core settles before the 2.5 pF of mirror gates on
* nbias has charged, so lag only falls once three stacked W = 4 units
* (0.29 of the unit current) outrun 0.20 of the mirror current, which
* leaves at least 30 % margin once settled. After enable the unit current
* climbs from 75 to 85 % of final within about 10 ns, well inside lag's
* own fall, so the margin does not bring ready forward. xlag_sat pulls lag
* back up while the reference branch lacks headroom, which holds ready low
* on a slow supply ramp until the current is within 15 % of final.
xlag_p   lag        mirror     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=2         ad=0.93  as=0.93  pd=6.98  ps=6.98  $ 0.20 Iu, same width bin as the 4 um mirror fingers
xlag_1   lag        nbias      lag_1      vss  sky130_fd_pr__nfet_01v8      w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ stacked unit, same device as the loads
xlag_2   lag_1      nbias      lag_2      vss  sky130_fd_pr__nfet_01v8      w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ stacked unit
xlag_3   lag_2      nbias      vss        vss  sky130_fd_pr__nfet_01v8      w=4    l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ stacked unit
xlag_sat lag        mirror     cascode    vdd  sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.5       ad=6.96  as=6.96  pd=48.58 ps=48.58 $ beats the stack's margin once the cascode node nears vdd
xlag_hys lag        ready      lag_1      vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch, two-unit stack once ready
xlag_off lag        en         vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ switch, lag starts high on enable
xlag_inn lag_n      lag        vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic inverter
xlag_inp lag_n      lag        vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.24  as=0.24  pd=2.26  ps=2.26  $ logic inverter

* ready = compare and not lag
xnand_n1 ready_n    compare    nand_mid   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic
xnand_n2 nand_mid   lag_n      vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic
xnand_p1 ready_n    compare    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic
xnand_p2 ready_n    lag_n      vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ logic
xout_n   ready      ready_n    vss        vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.12  as=0.12  pd=1.42  ps=1.42  $ output inverter
xout_p   ready      ready_n    vdd        vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.24  as=0.24  pd=2.26  ps=2.26  $ output inverter
cwire_rd ready      vss        10f                                                                                              $ wire estimate

.ends frisk_bias
