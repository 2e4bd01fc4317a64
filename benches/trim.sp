frisk-ring trim codes at 2.5 kOhm
* ------------------------------------------------------------------------------
* trim.sp    frequency at the codes that carry into every bit
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include trim_codes.spice
.param rs=2500

vens ens 0 {vdd}
vref refs 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* one transient steps through the codes, as tools/trim_schedule.tcl sets out
.control
save v(sense_p) v(sense_n)
tran 200p 19.5u
wrdata ring.txt v(sense_p)-v(sense_n)
.endc
.end
