unit noise density, integration window and trip point
* ------------------------------------------------------------------
* unit_noise.sp    noise density and integration time of sflash_unit
* ------------------------------------------------------------------

.param vref   = 0.9
.param step   = 1m
.param preset = 50m

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* One preset cycle (clk high 1 ns to 6 ns), then one decision cycle
* (7 ns to 12 ns), with the bank's 5 ns of evaluation. The trial level
* of the trip point comes in at 6.5 ns, while the unit is in reset.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 1n 50p 50p 4.95n 6n)
vsel sel  0 pulse(0 1 6.5n 100p 100p 1 2)

* ------------------------------------------------------------------
* Integration phase held for .noise
* ------------------------------------------------------------------
* clk is tied high and both latch outputs are forced to vdd through
* the unit's own nets, so the input pair and tail conduct at a linear
* operating point. The two holding currents are what the outputs
* integrate, and hsense gives their difference as a voltage.

vin_hold in_hold 0 dc {vref} ac 1
xhold    vdd in_hold vref hit_hold vdd vss sflash_unit
vhold_p  xhold.outp 0 {vdd}
vhold_n  xhold.outn 0 {vdd}
hsense_p sense_p 0       vhold_p  1
hsense   sense   sense_p vhold_n -1

* ------------------------------------------------------------------
* Integration window
* ------------------------------------------------------------------
* The window runs from clk at vdd/2 until the first latch output is
* one pfet threshold below vdd. From there the cross-coupled pfets
* conduct and regenerate, so noise at the input no longer moves the
* decision by its integral.

vin_window  in_window 0 {vref+step}
xwindow     clk in_window vref hit_window vdd vss sflash_unit
chit_window hit_window 0 {hit_load}

* pfet threshold at 100 nA per square, on a diode-connected pfet
ivth vth_p 0 {100n*0.5/0.15}
xvth vth_p vth_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15

* ------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------
* Decision 0 at vref - 50 mV, then the trial level. The probit fit
* finds the offset again, so the trip point only centres the levels.

vlow      low     0 {vref-preset}
vtry      try     0 {vref}
bin       in_trip 0 v = v(low) + (v(try) - v(low))*v(sel)
xtrip     clk in_trip vref hit_trip vdd vss sflash_unit
chit_trip hit_trip 0 {hit_load}

.control
set num_threads=1

let vref           = 0.9
let lo             = vref - 50m
let hi             = vref + 50m
let resolution     = 0.02m
let trial          = vref
let hit            = 0
let supply_v       = 0
let vthp_v         = 0
let preset_errors  = 0
let bracket_errors = 0

* ------------------------------------------------------------------
* Density
* ------------------------------------------------------------------

noise v(sense) vin_hold dec 50 1k 100g
setplot noise1
wrdata unit_noise_density.txt inoise_spectrum
destroy all

* ------------------------------------------------------------------
* Bisection and window
* ------------------------------------------------------------------
* Pass 0 also writes the window. Passes 0 and 1 try the bracket ends.
* The passes are capped, so that a unit that never settles ends the
* run with a bracket error.

save v(clk) v(vdd) v(vth_p) v(xwindow.outp) v(xwindow.outn) v(hit_trip)

let pass = 0
while (pass lt 2 or hi - lo gt resolution) and pass lt 30
  if pass eq 0
    let trial = lo
  else
    if pass eq 1
      let trial = hi
    else
      let trial = (lo + hi)/2
    end
  end
  alter vtry dc = trial
  tran 2p 13n 0 5p

  meas tran supply find v(vdd) at=12.9n
  meas tran pre find v(hit_trip) at=6.9n
  meas tran decided find v(hit_trip) at=12.9n
  if pass eq 0
    meas tran gate find v(vth_p) at=0.5n
    let supply_v = supply
    let vthp_v   = supply - gate
    wrdata unit_noise_window.txt v(clk) v(xwindow.outp) v(xwindow.outn)
  end
  let hit = decided gt 0.5*supply
  let preset_errors = preset_errors + (pre gt 0.5*supply)

  if pass eq 0
    let bracket_errors = bracket_errors + hit
  end
  if pass eq 1
    let bracket_errors = bracket_errors + 1 - hit
  end
  if pass gt 1
    let hi = hit*trial + (1 - hit)*hi
    let lo = (1 - hit)*trial + hit*lo
  end
  destroy all
  let pass = pass + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

let bracket_errors = bracket_errors + (hi - lo gt resolution)
let trip_mv = ((lo + hi)/2 - vref)*1e3
echo supply_v = $&supply_v
echo vthp_v = $&vthp_v
echo preset_errors = $&preset_errors
echo bracket_errors = $&bracket_errors
echo trip_mv = $&trip_mv
.endc

.end
