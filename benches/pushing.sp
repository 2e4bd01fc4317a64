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

* Only the ratio of periods counts, so the step is 400 ps (at 800 ps the
* 10-cycle read at ff_hot missed its settling check). Each run lasts 17
* periods after the discard, with 2 % and 20 ns added, as in the sensitivity
* bench.
.control
save v(sense_p) v(sense_n)
let discard = 0.6e-6
let probe = 0.45e-6
foreach v 1.62 1.80 1.98
  alterparam vdd=$v
  reset
  delete all
  stop when time = $&probe
  tran 400p 3u
  meas tran ta when v(sense_p)=v(sense_n) rise=1 td=0.2e-6
  meas tran tb when v(sense_p)=v(sense_n) rise=3 td=0.2e-6
  let reach = 1.02 * (tb - ta) / 2
  let finish = discard + 17 * reach + 20e-9
  stop when time = $&finish
  resume
  wrdata ring_v{$v}.txt v(sense_p)-v(sense_n)
end
.endc
.end
