frisk-ring sensitivity at trim codes 0 and 63
* ------------------------------------------------------------------------------
* sensitivity_codes.sp    sensitivity at both ends of the trim range
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=0

vens ens 0 {vdd}
vref refs 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n)
foreach c 0 63
  alterparam code=$c
  foreach r 2475 2525
    alterparam rs=$r
    reset
    tran 200p 3.6u
    wrdata ring_c{$c}_r{$r}.txt v(sense_p)-v(sense_n)
  end
end
.endc
.end
