* ------------------------------------------------------------------------------
* code_dc.spice    static trim code and enable for the ring benches
* ------------------------------------------------------------------------------

* bits of the code parameter
.param b0={floor(code/1)-2*floor(code/2)}  b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}  b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* The code is set 10 ns after code 0, with the keeper boost that the logic
* gives every code change, so the switched-out plates start where the logic
* leaves them.
vt0 t0s 0 pwl(0 0 10n 0 11n {vdd*b0})
vt1 t1s 0 pwl(0 0 10n 0 11n {vdd*b1})
vt2 t2s 0 pwl(0 0 10n 0 11n {vdd*b2})
vt3 t3s 0 pwl(0 0 10n 0 11n {vdd*b3})
vt4 t4s 0 pwl(0 0 10n 0 11n {vdd*b4})
vt5 t5s 0 pwl(0 0 10n 0 11n {vdd*b5})
vboosts boosts 0 pwl(0 0 10n 0 11n {vdd} 160n {vdd} 161n 0)
