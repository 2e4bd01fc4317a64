frisk-ring period nonlinearity, R from -2 to +2 %, code 32
* ------------------------------------------------------------------------------
* linearity.sp    period against sensor resistance, nine points
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32

vens ens 0 {vdd}
vref refs 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n)
foreach r 2450 2462.5 2475 2487.5 2500 2512.5 2525 2537.5 2550
  alterparam rs=$r
  reset
  tran 200p 4.7u
  wrdata ring_r{$r}.txt v(sense_p)-v(sense_n)
end

* resolution: the middle point again at half the step and twice the settling
alterparam rs=2500
reset
tran 100p 6.2u
wrdata half_r2500.txt v(sense_p)-v(sense_n)
.endc
.end
