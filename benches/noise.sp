frisk-ring noise estimate, sense stage and ring at code 32, 2.5 kOhm
* ------------------------------------------------------------------------------
* noise.sp    sense stage noise and ring crossing slope
* ------------------------------------------------------------------------------

* ngspice 45 stops with an error on .noise under KLU, so the deck asks for
* the Sparse solver in case a header sets klu.
.option sparse

.include frisk_tb.spice
.include code_dc.spice
* sense stage fixture, as in the gain bench
.include stage_fixture.spice
.param rs=2500 code=32 release=0

* ring
* The enable follows venable, which the control section holds at 0 during
* .noise: with the ring enabled its operating point does not converge, and
* .noise takes no .ic.
eens    ens    0 enable 0 {vdd}
venable enable 0 1
vref    refs   0 0
vstrain strain 0 0
.ic v(sense_p)=0.75 v(sense_n)=1.05

.control

* stage noise and gain
* onoise_total is the rms output noise in V. Every device's share in the
* second plot is rms as well, so shares add as squares. The loop writes its
* variable in braces (x{$leg}), because ngspice reads x$leg.rbody as the
* variable leg.rbody and an unknown vector gives no error. The post script
* refuses a share that comes out empty or 0.
alter venable dc = 0
noise v(gop,gon) vgp dec 20 1k 10g 1
setplot noise2
let pair = onoise_total.m.xgs.xm1.msky130_fd_pr__nfet_01v8_lvt^2
+        + onoise_total.m.xgs.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let poly = 0
foreach leg r1a r1b r2a r2b
  let poly = poly + onoise_total_r.xgll.x{$leg}.rbody^2 + onoise_total_r.xgll.x{$leg}.rhead^2
end
let noise_uv  = 1e6 * onoise_total
let pair_uv   = 1e6 * sqrt(pair)
let sensor_uv = 1e6 * sqrt(onoise_total_rgp^2 + onoise_total_rgn^2)
let poly_nv   = 1e9 * sqrt(poly)
echo "noise_uv = $&noise_uv"
echo "noise_pair_uv = $&pair_uv"
echo "noise_sensor_uv = $&sensor_uv"
echo "noise_poly_nv = $&poly_nv"

ac dec 1 1k 10k
let gain = mag(v(gop)[0] - v(gon)[0])
echo "stage_gain = $&gain"

* ring
alter venable dc = 1
save v(sense_p) v(sense_n)
tran 200p 2.5u
wrdata ring.txt v(sense_p)-v(sense_n)
.endc
.end
