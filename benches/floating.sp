frisk-ring floating trim plates at code 32, started at 0 V and at their pumped level
* ------------------------------------------------------------------------------
* floating.sp    drift of switched-out plates without keepers
* ------------------------------------------------------------------------------

* Run on a copy with the plate keepers taken out (make floating-plates), so
* the MSB plates of all six arrays float as in the first version.
.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 start=0 release=0

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05
.ic v(xdut.xt0p.b5)={start} v(xdut.xt0n.b5)={start} v(xdut.xt1p.b5)={start}
.ic v(xdut.xt1n.b5)={start} v(xdut.xt2p.b5)={start} v(xdut.xt2n.b5)={start}

* The second run starts every plate at the mean it reaches once its negative
* peaks sit at vss, half its swing above it.
.control
save v(sense_p) v(sense_n) v(xdut.xt1p.b5)
tran 400p 6u
wrdata ring_s0.txt v(sense_p)-v(sense_n) v(xdut.xt1p.b5)
meas tran swing pp v(xdut.xt1p.b5) from=5u to=6u
let pumped = swing / 2
echo "pumped_v = $&pumped"
alterparam start = $&pumped
reset
tran 400p 6u
wrdata ring_s1.txt v(sense_p)-v(sense_n) v(xdut.xt1p.b5)
.endc
.end
