frisk-ring trim codes at 2.5 kOhm
* ------------------------------------------------------------------------------
* trim.sp    frequency at the codes that carry into every bit
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include trim_codes.spice
.param rs=2500

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* One transient steps through the codes of trim_codes.spice. Only adjacent
* codes are compared, and the solver's period error is common to them, so
* the step is 400 ps.
.control
save v(sense_p) v(sense_n) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s) v(vdd)
tran 400p 12.6u
let code = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s))/v(vdd)
wrdata ring.txt v(sense_p)-v(sense_n) code
.endc
.end
