frisk-ring trim codes at 2.5 kOhm
* ------------------------------------------------------------------------------
* trim.sp    frequency at the codes that carry into every bit
* ------------------------------------------------------------------------------

.include frisk_tb.spice
.include trim_codes.spice
.param rs=2500

vens ens 0 {vdd}
vref refs 0 0
vstrain strain 0 0

.ic v(sense_p)=0.75 v(sense_n)=1.05

* One transient steps through the codes of trim_codes.spice. Only adjacent
* codes are compared, and the solver's period error is common to them, so
* the step is 400 ps. Mismatch samples end after the carry codes, because
* only their steps are judged. The bottom plates of every array are written
* in bit order, sense stage first, for their lowest level.
.csparam mismatch={MC_MM_SWITCH}

.control
save v(sense_p) v(sense_n) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s) v(vdd)
save v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5) v(xdut.xt0n.b0) v(xdut.xt0n.b1) v(xdut.xt0n.b2) v(xdut.xt0n.b3) v(xdut.xt0n.b4) v(xdut.xt0n.b5) v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5) v(xdut.xt1n.b0) v(xdut.xt1n.b1) v(xdut.xt1n.b2) v(xdut.xt1n.b3) v(xdut.xt1n.b4) v(xdut.xt1n.b5) v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5) v(xdut.xt2n.b0) v(xdut.xt2n.b1) v(xdut.xt2n.b2) v(xdut.xt2n.b3) v(xdut.xt2n.b4) v(xdut.xt2n.b5)
stop when time = $&carries_end
tran 400p 11.7u
if mismatch lt 0.5
  resume
end
let code = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s))/v(vdd)
wrdata ring.txt v(sense_p)-v(sense_n) code
wrdata plates.txt code v(xdut.xt0p.b0) v(xdut.xt0p.b1) v(xdut.xt0p.b2) v(xdut.xt0p.b3) v(xdut.xt0p.b4) v(xdut.xt0p.b5) v(xdut.xt0n.b0) v(xdut.xt0n.b1) v(xdut.xt0n.b2) v(xdut.xt0n.b3) v(xdut.xt0n.b4) v(xdut.xt0n.b5) v(xdut.xt1p.b0) v(xdut.xt1p.b1) v(xdut.xt1p.b2) v(xdut.xt1p.b3) v(xdut.xt1p.b4) v(xdut.xt1p.b5) v(xdut.xt1n.b0) v(xdut.xt1n.b1) v(xdut.xt1n.b2) v(xdut.xt1n.b3) v(xdut.xt1n.b4) v(xdut.xt1n.b5) v(xdut.xt2p.b0) v(xdut.xt2p.b1) v(xdut.xt2p.b2) v(xdut.xt2p.b3) v(xdut.xt2p.b4) v(xdut.xt2p.b5) v(xdut.xt2n.b0) v(xdut.xt2n.b1) v(xdut.xt2n.b2) v(xdut.xt2n.b3) v(xdut.xt2n.b4) v(xdut.xt2n.b5)
.endc
.end
