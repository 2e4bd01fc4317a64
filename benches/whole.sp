frisk-ring whole block, beat against 20 MHz at code 36
* ------------------------------------------------------------------------------
* whole.sp    beat of the whole block at a fixed code
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=36

vens ens 0 {vdd}
vstrain strain 0 0
vref refs 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)

.ic v(sense_p)=0.75 v(sense_n)=1.05

.control
save v(sense_p) v(sense_n) v(beat)
tran 200p 12u
wrdata ring.txt v(sense_p)-v(sense_n)
wrdata beat.txt v(beat)
.endc
.end
