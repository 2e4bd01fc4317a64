frisk-ring sense stage gain at 2.5 and 2.25 kOhm
* ------------------------------------------------------------------------------
* gain.sp    small-signal gain of the sense stage
* ------------------------------------------------------------------------------

.include stage_fixture.spice
.param rs=2500

vdd vdd 0 {vdd}

.control
foreach r 2500 2250
  alterparam rs=$r
  reset
  ac dec 1 1k 10k
  let gain = mag(v(gop)[0] - v(gon)[0])
  echo "stage_gain_r$r = $&gain"
end
.endc
.end
