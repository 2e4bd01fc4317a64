frisk-ring trim plate release, 31 units in and the MSB back, code 32 to 31 to 32
* ------------------------------------------------------------------------------
* release.sp    plate keepers through a start and two code changes
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.param rs=2500

vens ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
vref refs 0 0
vstrain strain 0 0

* code 32, then 31 at 2 us (31 units released), then 32 again at 12 us (the
* MSB switched in), with the logic's boost held until the block is up and for
* 150 ns after each change
vt0 t0s 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
vt1 t1s 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
vt2 t2s 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
vt3 t3s 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
vt4 t4s 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
vt5 t5s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd})
vboosts boosts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 2.15u {vdd} 2.151u 0
+ 12u 0 12.001u {vdd} 12.15u {vdd} 12.151u 0)

.control
save v(sense_p) v(sense_n) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n) v(ring_clk) v(t5s)
save v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5)
save v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5)
save v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5)
tran 400p 13u
wrdata ring.txt v(sense_p)-v(sense_n) v(t5s)
wrdata nodes.txt v(xdut.r1p)+v(xdut.r1n) v(ring_clk) v(xdut.r2p)
wrdata plates.txt v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5)
+ v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5)
+ v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5)
.endc
.end
