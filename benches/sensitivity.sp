frisk-ring sensitivity, code 32, sensor at 2.5 kOhm -1 and +1 %
* ------------------------------------------------------------------------------
* sensitivity.sp    fractional sensitivity of the ring, untrimmed
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=1

vens ens 0 {vdd}
vref refs 0 0

* -1 % and +1 %, each 16 cycles of 61 ns at ss_cold after its settling time
vstrain strain 0 pwl(0 -0.01 1.7u -0.01 1.71u 0.01)

* start on the limit cycle
.ic v(sense_p)=0.75 v(sense_n)=1.05

* The levels are compared within one ring, so the solver's period error
* is common to them. At 800 ps the step placement alone moved 8-cycle reads
* of code 63 by 3.7 ps, so the step is 400 ps.
.control
save v(sense_p) v(sense_n) v(strain)
tran 400p 3.2u
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
