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
* Sets the stage RC together with the trim array and the device parasitics.
* Nearly half of it is gate oxide rather than MIM: the oxide does not follow
* the MIM's 12 % corners, and it falls with temperature, so the ring's spread
* over passives and temperature shrinks to what the trim spans.
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=46 l=28.14
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=46 l=28.14

* oxide capacitance, PMOS in accumulation
* Gate on the node and its own well at vss. The kit's varactor model stops
* ngspice's transient (log of cosh out of range), so a plain PMOS serves.
xv1 vss outp vss vss sky130_fd_pr__pfet_01v8 w=66 l=4 nf=10 ad=9.57 as=11.5 pd=68.9 ps=82.7
xv2 vss outn vss vss sky130_fd_pr__pfet_01v8 w=66 l=4 nf=10 ad=9.57 as=11.5 pd=68.9 ps=82.7

.ends frisk_load
