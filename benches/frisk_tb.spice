* ------------------------------------------------------------------------------
* frisk_tb.spice    common testbench around frisk_ring
* ------------------------------------------------------------------------------

.include ../cells/frisk_core.spice
.include ../cells/frisk_ring.spice

* supply
vdd vdd 0 {vdd}

* digital inputs
* The decks drive ens, t0s..t5s and refs with 1 ns edges. Static codes need
* no kit buffer in front of the on-chip decode, so 1 kOhm stands in for the
* driver.
ren ens en 1k
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k
rref refs ref_clk 50
rboost boosts boost 1k

* sensor
* Two equal legs with the tempco folded into rs. v(strain) is the fractional
* change of both legs, so decks step the sensor inside one transient.
rsp sense_p sense_ct r='rs*(1+v(strain))'
rsn sense_ct sense_n r='rs*(1+v(strain))'
cwp sense_p 0 0.5p
cwn sense_n 0 0.5p
cwc sense_ct 0 0.5p

* device under test
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 boost
+ sense_p sense_n sense_ct ref_clk ring_clk beat frisk_ring
cbeat beat 0 20f
cclk ring_clk 0 20f
