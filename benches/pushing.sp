frisk-ring supply pushing, 1.62 to 1.98 V, code 32
* ------------------------------------------------------------------------------
* pushing.sp    frequency against supply
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=1

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* only the ratio of periods counts, so the step is 400 ps (at 800 ps the
* 10-cycle read at ff_hot missed its settling check)
.control
save v(sense_p) v(sense_n)
foreach v 1.62 1.80 1.98
  alterparam vdd=$v
  reset
  tran 400p 1.8u
  wrdata ring_v{$v}.txt v(sense_p)-v(sense_n)
end
.endc
.end
