* ------------------------------------------------------------------------------
* frisk_load.spice    reference-stage load, poly legs and MIM
* ------------------------------------------------------------------------------

.subckt frisk_load outp outn ct vss

* legs, two segments each, drawn ABBA
* 1.24 kOhm a segment at tt. The heads are a fifth of a leg, so the leg
* moves about 1 % more than its body at the resistor corners.
xr1a outp mida vss sky130_fd_pr__res_high_po w=1.41 l=4.25
xr1b mida ct   vss sky130_fd_pr__res_high_po w=1.41 l=4.25
xr2a ct   midb vss sky130_fd_pr__res_high_po w=1.41 l=4.25
xr2b midb outn vss sky130_fd_pr__res_high_po w=1.41 l=4.25

* fixed capacitance
* sets the stage RC together with the trim array and the device parasitics
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=46 l=50.39
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=46 l=50.39

.ends frisk_load
