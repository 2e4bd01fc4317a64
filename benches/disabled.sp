frisk-ring supply current with enable low
* ------------------------------------------------------------------------------
* disabled.sp    supply current of the disabled block
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 clocked=0 release=0

vens ens 0 0
vstrain strain 0 0
vref refs 0 pulse(0 {vdd*clocked} 10n 1n 1n 24n 50n)

* The current is read from a transient, because a failed operating point
* silently becomes a transient one. The window of 1 us holds exactly 20
* reference periods for the clocked read.
.control
save vdd#branch
tran 1n 2u
meas tran iavg avg vdd#branch from=1u to=2u
let supply_ua = -iavg*1e6
echo "supply_ua = $&supply_ua"

alterparam clocked=1
reset
tran 1n 2u
meas tran iavg_clocked avg vdd#branch from=1u to=2u
let supply_clocked_ua = -iavg_clocked*1e6
echo "supply_clocked_ua = $&supply_clocked_ua"
.endc
.end
