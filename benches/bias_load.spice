* ------------------------------------------------------------------------------
* bias_load.spice    lumped next stages of frisk_bias for the bias benches
* ------------------------------------------------------------------------------

* Mirrors in W = 4 fingers for three stage tails, three CMFB amplifiers,
* the limiter, and one unit on its own supply pin. vcm drives three CMFB
* input gates, ready a kick switch and an inverter.
.subckt bias_load supply nbias vcm ready unit logic
xtail_1  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=48 l=1   nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtail_2  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=48 l=1   nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtail_3  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=48 l=1   nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcmfb_1  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=8  l=1   nf=2  ad=2.32  as=2.32  pd=16.58 ps=16.58
xcmfb_2  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=8  l=1   nf=2  ad=2.32  as=2.32  pd=16.58 ps=16.58
xcmfb_3  supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=8  l=1   nf=2  ad=2.32  as=2.32  pd=16.58 ps=16.58
xlimit   supply nbias 0 0 sky130_fd_pr__nfet_01v8     w=80 l=1   nf=20 ad=23.2  as=23.2  pd=160.6 ps=160.6
xunit    unit   nbias 0 0 sky130_fd_pr__nfet_01v8     w=4  l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58
xvcm_1   0      vcm   0 0 sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58
xvcm_2   0      vcm   0 0 sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58
xvcm_3   0      vcm   0 0 sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58
xkick    0      ready 0 0 sky130_fd_pr__nfet_01v8     w=1  l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xinv     ready  0 0 logic logic ready_n sky130_fd_sc_hd__inv_1
.ends bias_load
