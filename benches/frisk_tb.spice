* ------------------------------------------------------------------------------
* frisk_tb.spice    common testbench around frisk_ring
* ------------------------------------------------------------------------------

.include ../cells/frisk_core.spice
.include ../cells/frisk_ring.spice

* supply
vdd vdd 0 {vdd}

* digital inputs through kit buffers
* the decks drive ens, t0s..t5s and refs with 1 ns edges
xben ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbt0 t0s 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 t3s 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 t4s 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt5 t5s 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
rref refs ref_clk 50

* sensor, two equal legs with the tempco folded into rs
rsp sense_p sense_ct {rs}
rsn sense_ct sense_n {rs}
cwp sense_p 0 0.5p
cwn sense_n 0 0.5p
cwc sense_ct 0 0.5p

* device under test
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0
+ sense_p sense_n sense_ct ref_clk ring_clk beat frisk_ring
cbeat beat 0 20f
cclk ring_clk 0 20f
