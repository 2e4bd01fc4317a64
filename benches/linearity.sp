frisk-ring period nonlinearity, sensor from -2 to +2 %, code 32
* ------------------------------------------------------------------------------
* linearity.sp    period against sensor resistance, nine levels
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=1

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 -0.02

.ic v(sense_p)=0.75 v(sense_n)=1.05

* Both linearity decks set their own tolerance, tighter than sign-off's,
* so that they stay comparable in either configuration. At 1e-3 the oxide
* capacitors' body network moved the curve's second difference by 0.49 ps
* between the two steps at tt, against 0.10 ps at 1e-4.
.option reltol=1e-4

* The truncation-error control is relaxed so far that it never shortens a
* step, so the ring runs on uniform steps. With the solver's own step
* placement the curve's second difference at ss_cold scattered by several
* tenths of a picosecond with the step and did not settle as it shrank.
.option trtol=1e4

* The sensor is stepped while the transient is paused. Each level lasts the
* settling time and 31 periods of the first level, with 2 % added for the
* sensor's own swing of the period and 20 ns, so every corner reads its 30
* cycles without idle ring. The curve's three levels then run again at half
* the step.
.control
save v(sense_p) v(sense_n) v(strain)
let discard = 0.6e-6
let settle = 0.3e-6
let probe = discard + 0.4e-6

* period of the first level
stop when time = $&probe
tran 200p 60u
meas tran ta when v(sense_p)=v(sense_n) rise=1 td=$&discard
meas tran tb when v(sense_p)=v(sense_n) rise=5 td=$&discard
let period = (tb - ta) / 4
let reach = 1.02 * period
set reach = "$&reach"
let window = settle + 31 * reach + 20e-9
let finish = discard + 31 * reach + 20e-9

* nine levels of 30 cycles
stop when time = $&finish
resume
foreach level -0.015 -0.01 -0.005 0 0.005 0.01 0.015 0.02
  alter vstrain dc = $level
  let finish = finish + window
  stop when time = $&finish
  resume
end
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)

* three levels of 30 cycles at half the step
* Each level is a transient of its own that ends with its read, with no
* stop. At ff_hot ngspice 45 ignored a stop set for the transient after the
* reset, which then ran to its end at one level.
delete all
reset
let finish = discard + 31 * $reach + 20e-9
set finish = "$&finish"
alter vstrain dc = -0.02
tran 100p $finish
wrdata half_0.txt v(sense_p)-v(sense_n) v(strain)
alter vstrain dc = 0
tran 100p $finish
wrdata half_4.txt v(sense_p)-v(sense_n) v(strain)
alter vstrain dc = 0.02
tran 100p $finish
wrdata half_8.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
