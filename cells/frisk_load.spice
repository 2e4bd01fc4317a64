* ------------------------------------------------------------------------------
* frisk_load.spice    reference-stage load, poly legs and MIM
* ------------------------------------------------------------------------------

.subckt frisk_load outp outn ct vss

* legs
* 2.5 kOhm each at tt: 221 Ohm of heads plus 7.4 squares of 325 Ohm/sq
xr1 outp ct vss sky130_fd_pr__res_high_po w=1.41 l=9.63
xr2 ct outn vss sky130_fd_pr__res_high_po w=1.41 l=9.63

* fixed capacitance
* sets the stage RC together with the trim array and the device parasitics
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=46 l=50.2
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=46 l=50.2

.ends frisk_load
