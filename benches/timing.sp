bank decision time from the clk pin with the routed hit load
* ------------------------------------------------------------------
* timing.sp    decision time of sflash_bank, both directions
* ------------------------------------------------------------------
* sugra.sflash.timing_bench writes the run's decks from this one. The
* kit and the extracted bank come in after the title line, with the
* parameters tstep, route0 to route30 (each hit's load in the joined
* layout beyond the bank's own wiring, with its logic pin) and the
* directions that the deck times, from first to before last.

.param vref   = 0.9
.param preset = 50m
.csparam level    = {vref}
.csparam preset_v = {preset}

* KLU finds the matrix singular at the first step from uic, at a latch
* node of an edge dummy, where the sparse solver does not. A 1e15 ohm
* shunt on every node, at most 2 fA, lets it start.
.options noinit rshunt=1e15

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* Every trial takes one 15 ns pair of cycles of one transient. The
* decision cycle is the bank's own (clk low for 5 ns, then high for
* 5 ns from 9 ns into the pair). The preset cycle before it is held
* high for 3 ns only (from 1 ns), which sets every latch with 50 mV of
* overdrive at every corner, and saves a quarter of the run. vin moves
* to the trial level at 6.5 ns and back to the preset level at 14.5 ns,
* while the units are in reset.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 15n 0) r=0
vsel sel  0 pulse(0 1 6.5n 100p 100p 7.9n 15n)

* The preset level comes in as a node, because a parameter inside a
* B-source expression is substituted as plain text.
vfrom from 0 {vref - preset}
vtry  try  0 {vref}
bin   vin  0 v = v(from) + (v(try) - v(from))*v(sel)

* ------------------------------------------------------------------
* Step pacer
* ------------------------------------------------------------------
* The latches regenerate with a tau near 70 ps, which a 30 ps step
* already reads 1.5% short, while the rest of the pair is quiet. Two
* 12 GHz tones on 1 pF, present only while the decision cycle's clk is
* high, hold the solver's step under about 25 ps there through its
* truncation error, and leave the largest step (tstep) elsewhere.

vwin  win 0 pulse(0 1 8.9n 50p 50p 5.1n 15n)
bsin  pace_sin 0 v = 1 + 0.2*v(win)*sin(2*pi*12g*time)
bcos  pace_cos 0 v = 1 + 0.2*v(win)*cos(2*pi*12g*time)
csin  pace_sin 0 1p
ccos  pace_cos 0 1p

* ------------------------------------------------------------------
* Bank and hit load
* ------------------------------------------------------------------

xbank clk vin vref h30 h29 h28 h27 h26 h25 h24 h23 h22 h21 h20 h19 h18 h17 h16
+ h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 vdd vss sflash_bank

* each hit's wire in the joined layout and its logic pin
ch0  h0  0 {route0}
ch1  h1  0 {route1}
ch2  h2  0 {route2}
ch3  h3  0 {route3}
ch4  h4  0 {route4}
ch5  h5  0 {route5}
ch6  h6  0 {route6}
ch7  h7  0 {route7}
ch8  h8  0 {route8}
ch9  h9  0 {route9}
ch10 h10 0 {route10}
ch11 h11 0 {route11}
ch12 h12 0 {route12}
ch13 h13 0 {route13}
ch14 h14 0 {route14}
ch15 h15 0 {route15}
ch16 h16 0 {route16}
ch17 h17 0 {route17}
ch18 h18 0 {route18}
ch19 h19 0 {route19}
ch20 h20 0 {route20}
ch21 h21 0 {route21}
ch22 h22 0 {route22}
ch23 h23 0 {route23}
ch24 h24 0 {route24}
ch25 h25 0 {route25}
ch26 h26 0 {route26}
ch27 h27 0 {route27}
ch28 h28 0 {route28}
ch29 h29 0 {route29}
ch30 h30 0 {route30}

* ------------------------------------------------------------------
* Bisection and timed cycles
* ------------------------------------------------------------------
* Direction 0 presets every latch to 0 and finds the highest trip
* point, on all 31 hits at 1. Direction 1 presets to 1 and finds the
* lowest, on all hits at 0. Every pass prints a timing_pass line and
* every timed cycle a timing_edge line, which the bench checks again.
* The bisection ends in a bracket under 2 uV wide, whose middle holds
* the trip point to 1 uV, so that the 0.1 mV overdrive of the timed
* cycles is exact to 1%.
*
* The transient stops at the end of every pair, where the next trial
* level is set, and resumes. A stop on time gt, deleted once met, is
* used because one on time eq is missed whenever no timepoint falls on
* the instant.
*
* The transient starts from every node at 0 V (uic) and solves no
* operating point. The latches hold either state while clk is low, and
* with one tail finger of two the bank's operating point at ff_cold
* failed gmin and source stepping, after which ngspice's transient
* operating point ran for over 20 minutes. clk is low for the first
* 1 ns, which precharges every unit before the preset cycle.

.control
set num_threads=1
save v(clk) v(vdd) v(xbank.clkb) v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
+ v(h8) v(h9) v(h10) v(h11) v(h12) v(h13) v(h14) v(h15) v(h16) v(h17) v(h18)
+ v(h19) v(h20) v(h21) v(h22) v(h23) v(h24) v(h25) v(h26) v(h27) v(h28) v(h29) v(h30)

let resolution = 2u
let units      = 31
let pairs      = 42
let span       = 15n
compose overdrives values 1m 0.1m

* hit of every unit before and after the decision, filled by index
let starts = vector(31)
let ends   = vector(31)

let tstop = pairs*span
let pair = 0

let direction = first
while direction lt last
  let sign = 1 - 2*direction
  let off  = level - sign*preset_v
  let on   = level + sign*preset_v
  let broken = 0
  alter vfrom dc = off

  * Pass 0 tries the far end of the bracket. The near end needs no
  * pass of its own, because every preset cycle is a decision there.
  let pass = 0
  while pass lt 1 or abs(on - off) gt resolution
    if pass eq 0
      let trial = on
    else
      let trial = (off + on)/2
    end
    alter vtry dc = trial
    let origin = pair*span
    let pair = pair + 1
    let at = pair*span
    stop when time gt $&at
    if origin eq 0
      tran 2p $&tstop 0 $&tstep uic
    else
      resume
    end
    delete all

    let unit = 0
    while unit lt units
      let at = origin + 8.9n
      meas tran start find v(h$&unit) at=$&at
      let at = origin + 13.9n
      meas tran end find v(h$&unit) at=$&at
      let starts[unit] = start
      let ends[unit] = end
      let unit = unit + 1
    end
    meas tran supply find v(vdd) at=$&at
    let half = 0.5*supply

    * a unit is decided when it reads 1 rising or 0 falling
    let wrong   = units*mean((starts gt half) ne direction)
    let decided = units*mean((ends gt half) ne direction)
    let trial_uv = (trial - level)*1e6
    echo timing_pass direction $&direction pass $&pass trial_uv $&trial_uv wrong_presets $&wrong decided $&decided
    if wrong gt 0
      let broken = broken + 1
    end
    if pass eq 0 and decided ne units
      let broken = broken + 1
    end
    if pass gt 0
      if decided eq units
        let on = trial
      else
        let off = trial
      end
    end
    let pass = pass + 1

    * a wrong preset or an open bracket ends the direction
    if broken gt 0
      break
    end
  end
  let trip = (off + on)/2
  let trip_uv = (trip - level)*1e6
  let width_uv = abs(on - off)*1e6
  echo timing_trip direction $&direction trip_uv $&trip_uv width_uv $&width_uv broken $&broken

  * decision cycles at 1 mV and 0.1 mV beyond the trip point
  let run = 0
  while run lt 2
    if broken gt 0
      break
    end
    let trial = trip + sign*overdrives[run]
    alter vtry dc = trial
    let origin = pair*span
    let pair = pair + 1
    let at = pair*span
    stop when time gt $&at
    resume
    delete all

    let unit = 0
    while unit lt units
      let at = origin + 8.9n
      meas tran start find v(h$&unit) at=$&at
      let at = origin + 13.9n
      meas tran end find v(h$&unit) at=$&at
      let starts[unit] = start
      let ends[unit] = end
      let unit = unit + 1
    end
    meas tran supply find v(vdd) at=$&at
    let half = 0.5*supply
    let wrong   = units*mean((starts gt half) ne direction)
    let decided = units*mean((ends gt half) ne direction)

    * The crossings are measured only when they exist, since a failed
    * measure stops the run.
    let buffer_ps = 0
    let last_ps   = 0
    let latest    = -1
    let glitches  = 0
    if wrong eq 0 and decided eq units
      let window_from = origin + 8n
      let window_to   = origin + 15n
      meas tran clk_edge when v(clk)=$&half rise=1 from=$&window_from to=$&window_to
      meas tran buffer_edge when v(xbank.clkb)=$&half rise=1 from=$&window_from to=$&window_to
      let unit = 0
      while unit lt units
        meas tran hit_first when v(h$&unit)=$&half cross=1 from=$&window_from to=$&window_to
        meas tran hit_last when v(h$&unit)=$&half cross=last from=$&window_from to=$&window_to
        if hit_last - hit_first gt 1p
          let glitches = glitches + 1
        end
        if (hit_last - clk_edge)*1e12 gt last_ps
          let last_ps = (hit_last - clk_edge)*1e12
          let latest = unit
        end
        let unit = unit + 1
      end
      let buffer_ps = (buffer_edge - clk_edge)*1e12
    end
    let overdrive_uv = overdrives[run]*1e6
    let trial_uv = (trial - level)*1e6
    echo timing_edge direction $&direction overdrive_uv $&overdrive_uv trial_uv $&trial_uv wrong_presets $&wrong decided $&decided glitches $&glitches buffer_ps $&buffer_ps last_ps $&last_ps latest $&latest
    let run = run + 1
  end
  let direction = direction + 1
end
.endc

.end
