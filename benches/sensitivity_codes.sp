frisk-ring sensitivity at codes 0 and 63, sensor at 2.5 kOhm -1 and +1 %
* ------------------------------------------------------------------------------
* sensitivity_codes.sp    fractional sensitivity at the ends of the trim
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=0 release=1

vens ens 0 {vdd}
vref refs 0 0

vstrain strain 0 -0.01

.ic v(sense_p)=0.75 v(sense_n)=1.05

* 400 ps step, and levels sized from the ring's period, as in the
* sensitivity bench
.control
save v(sense_p) v(sense_n) v(strain)
let discard = 0.6e-6
let settle = 0.3e-6
let probe = 0.45e-6
foreach c 0 63
  alterparam code=$c
  reset
  delete all
  stop when time = $&probe
  tran 400p 4u
  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=0.2e-6
  meas tran tb when v(sense_p)=v(sense_n) rise=3 td=0.2e-6
  let reach = 1.02 * (tb - ta) / 2
  let finish = discard + 17 * reach + 20e-9
  stop when time = $&finish
  resume
  alter vstrain dc = 0.01
  let finish = finish + settle + 17 * reach + 20e-9
  stop when time = $&finish
  resume
  wrdata ring_c{$c}.txt v(sense_p)-v(sense_n) v(strain)
end
.endc
.end
