unit trip point from both previous decisions
* ------------------------------------------------------------------
* unit_trip.sp    trip point and memory of sflash_unit
* ------------------------------------------------------------------

.param vref   = 0.9
.param preset = 150m

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* Four cycles with clk high from 1 ns, 11 ns, 21 ns and 31 ns: a
* preset to 0, the first trial, a preset to 1 and the second trial.
* vin moves at 8.5 ns, 18.5 ns and 28.5 ns, while the unit is in
* reset.

vdd   vdd  0 {vdd}
vss   vss  0 0
vref  vref 0 {vref}
vclk  clk  0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vsel1 sel1 0 pulse(0 1 8.5n 100p 100p 1 2)
vsel2 sel2 0 pulse(0 1 18.5n 100p 100p 1 2)
vsel3 sel3 0 pulse(0 1 28.5n 100p 100p 1 2)

vlow  low  0 {vref-preset}
vhigh high 0 {vref+preset}
vtry0 try0 0 {vref}
vtry1 try1 0 {vref}

* The levels come in as nodes, because a parameter inside a B-source
* expression is substituted as plain text.
bin in 0 v = v(low) + (v(try0) - v(low))*v(sel1) + (v(high) - v(try0))*v(sel2) +
+ (v(try1) - v(high))*v(sel3)

* One unit takes both trials, because under mismatch a second
* instance would be a different unit.
xunit clk in vref hit vdd vss sflash_unit
chit  hit 0 {hit_load}

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------
* The bracket of +-100 mV holds a 4 sigma sample, and 12 halvings
* bring it to 0.05 mV. The presets lie 50 mV beyond it, so that any
* unit within it takes both presets. A trip point outside the bracket
* leaves one end where it started, which counts as a bracket error.
* A largest step of 50 ps gave the trip points of a 10 ps step within
* one halving at every corner, with and without mismatch, in a third
* of the time.

.control
set num_threads=1
save v(clk) v(hit) v(vdd)

let vref       = 0.9
let bracket    = 100m
let lo         = vector(2)*0 + vref - bracket
let hi         = vector(2)*0 + vref + bracket
let lo_start   = lo
let hi_start   = hi
let resolution = 0.05m
let hits       = vector(2)*0
let presets    = vector(2)*0
compose previous values 0 1
let preset_errors = 0

while vecmax(hi - lo) gt resolution
  let trial = (lo + hi)/2
  alter vtry0 dc = trial[0]
  alter vtry1 dc = trial[1]
  tran 2p 41n 0 50p

  meas tran supply find v(vdd) at=40.9n
  meas tran pre0 find v(hit) at=10.9n
  meas tran end0 find v(hit) at=20.9n
  meas tran pre1 find v(hit) at=30.9n
  meas tran end1 find v(hit) at=40.9n
  let hits[0] = end0 gt 0.5*supply
  let hits[1] = end1 gt 0.5*supply
  let presets[0] = pre0 gt 0.5*supply
  let presets[1] = pre1 gt 0.5*supply
  destroy all

  let preset_errors = preset_errors + vecmax(abs(presets - previous))
  let hi = hits*trial + (1 - hits)*hi
  let lo = (1 - hits)*trial + hits*lo
end

let stuck = (lo eq lo_start) + (hi eq hi_start)
let bracket_errors = stuck[0] + stuck[1]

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
