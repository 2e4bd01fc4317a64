frisk-ring trim end frequencies, code 63 at 2.75 kOhm and code 0 at 2.25 kOhm
* ------------------------------------------------------------------------------
* trim_ends.sp    coverage of the calibration search at its two ends
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2750 code=63

vens ens 0 {vdd}
vref refs 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n)
tran 200p 3u
wrdata ring_c63_r2750.txt v(sense_p)-v(sense_n)
alterparam code=0
alterparam rs=2250
reset
tran 200p 3u
wrdata ring_c0_r2250.txt v(sense_p)-v(sense_n)
.endc
.end
