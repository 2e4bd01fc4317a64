frisk-ring sensitivity, code 32, R at 2.5 kOhm -1 and +1 %
* ------------------------------------------------------------------------------
* sensitivity.sp    fractional sensitivity of the ring, untrimmed
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32

vens ens 0 {vdd}
vref refs 0 0

* start on the limit cycle
.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n)
foreach r 2475 2525
  alterparam rs=$r
  reset
  tran 200p 3.4u
  wrdata ring_r{$r}.txt v(sense_p)-v(sense_n)
end
.endc
.end
