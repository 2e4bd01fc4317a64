frisk-ring trim codes at 2.5 kOhm
* ------------------------------------------------------------------------------
* trim.sp    frequency at the codes that carry into every bit
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=63

vens ens 0 {vdd}
vref refs 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* 60/59 and 56/55 carry into bits 2 and 3, where a wrong unit count shows
.control
save v(sense_p) v(sense_n)
foreach c 63 62 61 60 59 56 55 48 47 32 31 16 15 1 0
  alterparam code=$c
  reset
  tran 200p 3u
  wrdata ring_c{$c}.txt v(sense_p)-v(sense_n)
end
.endc
.end
