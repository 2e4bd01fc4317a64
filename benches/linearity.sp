frisk-ring period nonlinearity, sensor from -2 to +2 %, code 32
* ------------------------------------------------------------------------------
* linearity.sp    period against sensor resistance, nine levels
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32

vens ens 0 {vdd}
vref refs 0 0

* nine levels of 50 cycles, then the curve's three at half the time step
* over 30 cycles, each of 64 ns at ss_cold after its settling time
.param first=4.8u window=3.6u nine=1 first3=3.5u window3=2.3u
vnine strain three pwl(0 {-0.02*nine}
+ {first}          {-0.02*nine}  {first+10n}          {-0.015*nine}
+ {first+window}   {-0.015*nine} {first+window+10n}   {-0.01*nine}
+ {first+2*window} {-0.01*nine}  {first+2*window+10n} {-0.005*nine}
+ {first+3*window} {-0.005*nine} {first+3*window+10n} 0
+ {first+4*window} 0             {first+4*window+10n} {0.005*nine}
+ {first+5*window} {0.005*nine}  {first+5*window+10n} {0.01*nine}
+ {first+6*window} {0.01*nine}   {first+6*window+10n} {0.015*nine}
+ {first+7*window} {0.015*nine}  {first+7*window+10n} {0.02*nine})
vthree three 0 pwl(0 {-0.02*(1-nine)}
+ {first3}         {-0.02*(1-nine)} {first3+10n}         0
+ {first3+window3} 0                {first3+window3+10n} {0.02*(1-nine)})

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n) v(strain)
tran 200p 33.6u
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)
alterparam nine=0
reset
tran 100p 8.1u
wrdata half.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
