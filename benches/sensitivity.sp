frisk-ring sensitivity, code 32, sensor at 2.5 kOhm -1 and +1 %
* ------------------------------------------------------------------------------
* sensitivity.sp    fractional sensitivity of the ring, untrimmed
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=1

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 -0.01

* start on the limit cycle
.ic v(sense_p)=0.75 v(sense_n)=1.05

* The levels are compared within one ring, so the solver's period error
* is common to them. At 800 ps the step placement alone moved 8-cycle reads
* of code 63 by 3.7 ps, so the step is 400 ps.

* The sensor is stepped from -1 to +1 % while the transient is paused. Each
* level lasts 17 periods of the ring after its discard or settling time,
* with 2 % added for the sensor's own swing of the period and 20 ns, so the
* read of 16 cycles never runs short and no corner runs idle ring. The period
* is probed at 0.45 us, before the first read, because a pause inside a read
* moves the ring's edges by picoseconds.
.control
save v(sense_p) v(sense_n) v(strain)
let discard = 0.6e-6
let settle = 0.3e-6
let probe = 0.45e-6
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
wrdata ring.txt v(sense_p)-v(sense_n) v(strain)
.endc
.end
