* ------------------------------------------------------------------------------
* code_dc.spice    static trim code and enable for the ring benches
* ------------------------------------------------------------------------------

* bits of the code parameter
.param b0={floor(code/1)-2*floor(code/2)}  b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}  b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vt0 t0s 0 {vdd*b0}
vt1 t1s 0 {vdd*b1}
vt2 t2s 0 {vdd*b2}
vt3 t3s 0 {vdd*b3}
vt4 t4s 0 {vdd*b4}
vt5 t5s 0 {vdd*b5}

* keeper boost through the operating point, so every switched-out plate
* starts above its keeper's level
vboosts boosts 0 pwl(0 {vdd} 20n {vdd} 21n 0)
