frisk-ring period nonlinearity at half the time step, sensor from -2 to +2 %, code 32
* ------------------------------------------------------------------------------
* linearity_half.sp    the nine-level sweep again at a 100 ps step
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32

vens ens 0 {vdd}
vref refs 0 0

* 50 cycles of 64 ns at ss_cold after each settling time
.param first=4.8u window=3.6u
vstrain strain 0 pwl(0 -0.02
+ {first}          -0.02  {first+10n}          -0.015
+ {first+window}   -0.015 {first+window+10n}   -0.01
+ {first+2*window} -0.01  {first+2*window+10n} -0.005
+ {first+3*window} -0.005 {first+3*window+10n} 0
+ {first+4*window} 0      {first+4*window+10n} 0.005
+ {first+5*window} 0.005  {first+5*window+10n} 0.01
+ {first+6*window} 0.01   {first+6*window+10n} 0.015
+ {first+7*window} 0.015  {first+7*window+10n} 0.02)

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n) v(strain)
tran 100p 33.6u
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
