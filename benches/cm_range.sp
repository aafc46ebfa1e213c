unit trip point and decision time against vref
* ------------------------------------------------------------------
* cm_range.sp    common-mode range of sflash_unit
* ------------------------------------------------------------------

.param vref   = 0.9
.param preset = 50m

* The steps run from vref_from to vref_to, 0.1 V apart. The defaults
* give the whole sweep, and vref_from = vref_to = 0.9 the operating
* level alone.
.param vref_from = 0.5
.param vref_to   = 1.4
.csparam level_from = {vref_from}
.csparam level_to   = {vref_to}

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* One preset cycle (clk high 1 ns to 6 ns), then one decision cycle
* (11 ns to 16 ns). vin moves to the trial level at 8.5 ns, while
* the unit is in reset.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vsel sel  0 pulse(0 1 8.5n 100p 100p 1 2)

vlow  low  0 {vref-preset}
vhigh high 0 {vref+preset}
vtry0 try0 0 {vref}
vtry1 try1 0 {vref}

* The preset levels come in as nodes, because a parameter inside a
* B-source expression is substituted as plain text.
bin0 in0 0 v = v(low)  + (v(try0) - v(low))*v(sel)
bin1 in1 0 v = v(high) + (v(try1) - v(high))*v(sel)

* unit 0 was last 0 and times the rising hit, unit 1 the falling one
xunit0 clk in0 vref hit0 vdd vss sflash_unit
xunit1 clk in1 vref hit1 vdd vss sflash_unit
chit0 hit0 0 {hit_load}
chit1 hit1 0 {hit_load}

* ------------------------------------------------------------------
* Sweep of vref
* ------------------------------------------------------------------
* The run prints one cm_sweep line with its ends, then one cm_step
* line a step, which the post script reads.
* The bisection runs to 1 uV, so that the 0.1 mV overdrive of the
* timed cycles is exact to 1%.

.control
set num_threads=1
save v(clk) v(hit0) v(hit1) v(vdd)

let preset     = 50m
let resolution = 1u
let hits       = vector(2)*0
let presets    = vector(2)*0
compose previous   values 0 1
compose overdrives values 1m 0.1m

echo cm_sweep vref_from $&level_from vref_to $&level_to
let step = 0
while step lt 10
  let level = (5 + step)/10
  let step = step + 1
  if level lt level_from - 0.05 or level gt level_to + 0.05
    continue
  end
  alter vref  dc = level
  alter vlow  dc = level - preset
  alter vhigh dc = level + preset

  * bisection, passes 0 and 1 try the bracket ends
  let lo = vector(2)*0 + level - preset
  let hi = vector(2)*0 + level + preset
  let preset_errors  = 0
  let bracket_errors = 0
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
    tran 2p 16n 0 10p

    meas tran supply find v(vdd) at=15.9n
    meas tran end0 find v(hit0) at=15.9n
    meas tran end1 find v(hit1) at=15.9n
    meas tran pre0 find v(hit0) at=10.9n
    meas tran pre1 find v(hit1) at=10.9n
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

    * A unit that never decides would bisect to nothing.
    if pass eq 2 and preset_errors + bracket_errors gt 0
      break
    end
  end
  let trip = (lo + hi)/2
  let trip_prev0_mv = (trip[0] - level)*1e3
  let trip_prev1_mv = (trip[1] - level)*1e3

  * decision times at 1 mV and 0.1 mV beyond each trip point
  * Results go into vectors made before the tran, by index, because a
  * plain let inside a tran plot is lost with it at destroy all.
  let times  = vector(4)*0
  let checks = vector(2)*0 + 1
  let run = 0
  while run lt 2
    if preset_errors + bracket_errors gt 0
      break
    end
    let trial = trip + overdrives[run]*(1 - 2*previous)
    alter vtry0 dc = trial[0]
    alter vtry1 dc = trial[1]
    tran 2p 16n 0 10p

    meas tran supply find v(vdd) at=15.9n
    meas tran end0 find v(hit0) at=15.9n
    meas tran end1 find v(hit1) at=15.9n
    meas tran pre0 find v(hit0) at=10.9n
    meas tran pre1 find v(hit1) at=10.9n
    let half = 0.5*supply
    let checks[run] = (pre0 gt half) + (pre1 lt half) + (end0 lt half) + (end1 gt half)

    * The crossings are measured only when they exist, since a failed
    * measure voids the run.
    if checks[run] eq 0
      meas tran clk_edge when v(clk)=$&half rise=2
      meas tran rise_first when v(hit0)=$&half cross=1 td=10n
      meas tran rise_last when v(hit0)=$&half cross=last td=10n
      meas tran fall_first when v(hit1)=$&half cross=1 td=10n
      meas tran fall_last when v(hit1)=$&half cross=last td=10n
      let times[2*run]     = (rise_last - clk_edge)*1e12
      let times[2*run + 1] = (fall_last - clk_edge)*1e12
      let checks[run] = ((rise_last - rise_first) gt 1p) + ((fall_last - fall_first) gt 1p)
    end
    destroy all
    let run = run + 1
  end
  let timing_errors = checks[0] + checks[1]

  let rise_1mv_ps   = times[0]
  let fall_1mv_ps   = times[1]
  let rise_0p1mv_ps = times[2]
  let fall_0p1mv_ps = times[3]
  echo cm_step vref $&level trip_prev0_mv $&trip_prev0_mv trip_prev1_mv $&trip_prev1_mv rise_1mv_ps $&rise_1mv_ps rise_0p1mv_ps $&rise_0p1mv_ps fall_1mv_ps $&fall_1mv_ps fall_0p1mv_ps $&fall_0p1mv_ps preset_errors $&preset_errors bracket_errors $&bracket_errors timing_errors $&timing_errors
end
.endc

.end
