frisk-ring trim end frequencies, code 63 at 2.75 kOhm and code 0 at 2.25 kOhm
* ------------------------------------------------------------------------------
* trim_ends.sp    the two ends of the trim coverage
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.param rs=2500

vens ens 0 {vdd}
vref refs 0 0

* code 63 at +10 %, then code 0 at -10 %, switched together
* 16 cycles of each, 74 ns at the slowest (code 0, ss_cold)
vstrain strain 0 pwl(0 0.1 1.5u 0.1 1.51u -0.1)
vt0 t0s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
vt1 t1s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
vt2 t2s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
vt3 t3s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
vt4 t4s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
vt5 t5s 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)

* code 63 is set 10 ns after code 0 with the logic's boost; code 0 releases
* no plate
vboosts boosts 0 pwl(0 0 10n 0 11n {vdd} 160n {vdd} 161n 0)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* These are absolute frequencies. A 400 ps step reads them 0.02 % low at
* tt against 200 ps.
.control
save v(sense_p) v(sense_n) v(strain)
tran 400p 3.2u
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
