* ------------------------------------------------------------------------------
* code_dc.spice    static trim code and enable for the ring benches
* ------------------------------------------------------------------------------

* bits of the code parameter
.param b0={floor(code/1)-2*floor(code/2)}  b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}  b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* With release = 1 a transient sets the code 10 ns after code 0, with the
* keeper boost that the logic gives every code change, so the switched-out
* plates start where the logic leaves them. With release = 0 the code holds
* from the start. Operating-point and small-signal analyses see the code
* and no boost either way. Every including deck sets release.
vt0 t0s 0 dc {vdd*b0} pwl(0 {vdd*b0*(1-release)} 10n {vdd*b0*(1-release)} 11n {vdd*b0})
vt1 t1s 0 dc {vdd*b1} pwl(0 {vdd*b1*(1-release)} 10n {vdd*b1*(1-release)} 11n {vdd*b1})
vt2 t2s 0 dc {vdd*b2} pwl(0 {vdd*b2*(1-release)} 10n {vdd*b2*(1-release)} 11n {vdd*b2})
vt3 t3s 0 dc {vdd*b3} pwl(0 {vdd*b3*(1-release)} 10n {vdd*b3*(1-release)} 11n {vdd*b3})
vt4 t4s 0 dc {vdd*b4} pwl(0 {vdd*b4*(1-release)} 10n {vdd*b4*(1-release)} 11n {vdd*b4})
vt5 t5s 0 dc {vdd*b5} pwl(0 {vdd*b5*(1-release)} 10n {vdd*b5*(1-release)} 11n {vdd*b5})
vboosts boosts 0 dc 0 pwl(0 0 10n 0 11n {vdd*release} 160n {vdd*release} 161n 0)
