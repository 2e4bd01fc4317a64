frisk-ring sensitivity at codes 0 and 63, sensor at 2.5 kOhm -1 and +1 %
* ------------------------------------------------------------------------------
* sensitivity_codes.sp    fractional sensitivity at the ends of the trim
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=0 release=1

vens ens 0 {vdd}
vref refs 0 0

* -1 % and +1 %, each 16 cycles of 78 ns (code 0 at ss_cold) after its
* settling time
vstrain strain 0 pwl(0 -0.01 2.0u -0.01 2.01u 0.01)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* 400 ps step, as in the sensitivity bench
.control
save v(sense_p) v(sense_n) v(strain)
foreach c 0 63
  alterparam code=$c
  reset
  tran 400p 3.8u
  wrdata ring_c{$c}.txt v(sense_p)-v(sense_n) v(strain)
end
.endc
.end
