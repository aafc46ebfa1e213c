unit resistance and tap accuracy of the poly resistor ladder
* ------------------------------------------------------------------
* res_array.sp    unit resistance and tap error of res_array
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* The ladder spans 1.0 V and its current is read in the 0 V source
* at t0. The taps are left unloaded.

v0   t0  0 0
v8   t8  0 1.0
vss  vss 0 0

xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 vss res_array

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* Each tap starts at -1 V, which it keeps when its node is missing.
* The taps must then rise strictly from t0 to t8, or the run stops
* without figures.

.control
set num_threads=1
op

* tap voltages
let taps = vector(9)*0 - 1
let taps[0] = v(t0)
let taps[1] = v(t1)
let taps[2] = v(t2)
let taps[3] = v(t3)
let taps[4] = v(t4)
let taps[5] = v(t5)
let taps[6] = v(t6)
let taps[7] = v(t7)
let taps[8] = v(t8)
let rises = taps[1,8] - taps[0,7]
let least = vecmin(rises)
if least le 0
  echo error: the taps of res_array do not rise from t0 to t8
  quit 1
end

* worst tap, with its sign
let span = taps[8] - taps[0]
let errors = ((taps - taps[0])/span - vector(9)/8)*100
let inner = errors[1,7]
let high = vecmax(inner)
let low = vecmin(inner)
let unit_ohm = span/(8*i(v0))
let tap_error_pct = high*((high + low) ge 0) + low*((high + low) lt 0)
let mid_tap_pct = ((taps[4] - taps[0])/span - 0.5)*100
echo unit_ohm = $&unit_ohm
echo tap_error_pct = $&tap_error_pct
echo mid_tap_pct = $&mid_tap_pct
.endc

.end
