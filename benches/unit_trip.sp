unit trip point from both previous decisions
* ------------------------------------------------------------------
* unit_trip.sp    trip point and memory of sflash_unit
* ------------------------------------------------------------------

.param vref   = 0.9
.param preset = 50m

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* One preset cycle (clk high 5 ns to 10 ns), then one decision cycle
* (15 ns to 20 ns). vin moves to the trial level at 12.5 ns, while
* the unit is in reset.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vsel sel  0 pulse(0 1 12.5n 100p 100p 1 2)

vlow  low  0 {vref-preset}
vhigh high 0 {vref+preset}
vtry0 try0 0 {vref}
vtry1 try1 0 {vref}

* The preset levels come in as nodes, because a parameter inside a
* B-source expression is substituted as plain text.
bin0 in0 0 v = v(low)  + (v(try0) - v(low))*v(sel)
bin1 in1 0 v = v(high) + (v(try1) - v(high))*v(sel)

* unit 0 was last 0, unit 1 was last 1
xunit0 clk in0 vref hit0 vdd vss sflash_unit
xunit1 clk in1 vref hit1 vdd vss sflash_unit
chit0 hit0 0 20f
chit1 hit1 0 20f

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(hit0) v(hit1) v(vdd)

let vref       = 0.9
let lo         = vector(2)*0 + vref - 25m
let hi         = vector(2)*0 + vref + 25m
let resolution = 0.05m
let hits       = vector(2)*0
let presets    = vector(2)*0
compose previous values 0 1
let preset_errors  = 0
let bracket_errors = 0

* passes 0 and 1 try the bracket ends
let pass = 0
while pass lt 2 or vecmax(hi - lo) gt resolution
  if pass eq 0
    let trial = lo
  else
    if pass eq 1
      let trial = hi
    else
      let trial = (lo + hi)/2
    end
  end
  alter vtry0 dc = trial[0]
  alter vtry1 dc = trial[1]
  tran 2p 25n 0 10p

  meas tran supply find v(vdd) at=24.9n
  meas tran end0 find v(hit0) at=24.9n
  meas tran end1 find v(hit1) at=24.9n
  meas tran pre0 find v(hit0) at=14.9n
  meas tran pre1 find v(hit1) at=14.9n
  let hits[0] = end0 gt 0.5*supply
  let hits[1] = end1 gt 0.5*supply
  let presets[0] = pre0 gt 0.5*supply
  let presets[1] = pre1 gt 0.5*supply
  destroy all

  let preset_errors = preset_errors + vecmax(abs(presets - previous))
  if pass eq 0
    let bracket_errors = bracket_errors + vecmax(hits)
  end
  if pass eq 1
    let bracket_errors = bracket_errors + 1 - vecmin(hits)
  end
  if pass gt 1
    let hi = hits*trial + (1 - hits)*hi
    let lo = (1 - hits)*trial + hits*lo
  end
  let pass = pass + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* A preset or bracket error leaves the trip points undefined, so the
* figures are not printed and the row fails.

let trip = ((lo + hi)/2 - vref)*1e3
let trip_prev0_mv = trip[0]
let trip_prev1_mv = trip[1]
let memory_mv = abs(trip[0] - trip[1])
let offset_mv = trip[0]
if abs(trip[1]) gt abs(trip[0])
  let offset_mv = trip[1]
end
echo preset_errors = $&preset_errors
echo bracket_errors = $&bracket_errors
if preset_errors eq 0 and bracket_errors eq 0
  echo trip_prev0_mv = $&trip_prev0_mv
  echo trip_prev1_mv = $&trip_prev1_mv
  echo memory_mv = $&memory_mv
  echo offset_mv = $&offset_mv
end
.endc

.end
