frisk-ring supply current of the whole block
* ------------------------------------------------------------------------------
* current.sp    mean supply current while running
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include code_dc.spice
.param rs=2500 code=32 release=1

vens ens 0 {vdd}
vstrain strain 0 0
vref refs 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)

.ic v(sense_p)=0.75 v(sense_n)=1.05

* the kit buffers on the inputs hang on vdd too: their share is small and
* stays in the figure
* an 800 ps step moves the mean current by 2e-4 of itself (tt)
.tran 800p 5u
.meas tran iavg avg i(vdd) from=2u to=5u
.meas tran supply_ma param='-iavg*1e3'
.end
