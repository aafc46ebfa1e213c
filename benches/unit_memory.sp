unit_memory trip point of the comparator unit against its previous decision
* ------------------------------------------------------------------
* unit_memory.sp    trip point memory and decision delay of sflash_unit
* ------------------------------------------------------------------

.include ../build/netlist/sflash_unit.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vref   = 0.9
.param preset = 50m

* ------------------------------------------------------------------
* Plan's unit, StrongARM driving a NAND SR latch
* ------------------------------------------------------------------
* The NAND's stack order decides how much its input capacitance moves
* with the stored bit, so both orders are simulated. plan_nand_upper
* puts the StrongARM output on the nfet next to the latch node and
* plan_nand_lower on the nfet next to vss. The names carry a plan_
* prefix so that they cannot collide with subcircuits of the included
* unit netlist.

.subckt plan_strongarm clk vin vref outp outn vdd vss
xm0  tail clk  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=2
xm1  dn1  vin  tail vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1
xm2  dn2  vref tail vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1
xm3  outn outp dn1  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
xm4  outp outn dn2  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
xm5  outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1
xm6  outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1
xm7  outn clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
xm8  outp clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
xm9  dn1  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
xm10 dn2  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends

.subckt plan_output q qb hit vdd vss
xm23 hit  qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
xm24 hit  qb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
xm25 hitb q  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
xm26 hitb q  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
.ends

.subckt plan_nand_upper clk vin vref hit vdd vss
xsa  clk vin vref outp outn vdd vss plan_strongarm
xm11 q   outn y1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm12 y1  qb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm13 q   outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm14 q   qb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm15 qb  outp y2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm16 y2  q    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm17 qb  outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm18 qb  q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xout q qb hit vdd vss plan_output
.ends

.subckt plan_nand_lower clk vin vref hit vdd vss
xsa  clk vin vref outp outn vdd vss plan_strongarm
xm11 q   qb   y1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm12 y1  outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm13 q   outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm14 q   qb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm15 qb  q    y2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm16 y2  outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xm17 qb  outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xm18 qb  q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xout q qb hit vdd vss plan_output
.ends

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* Each trial is one preset cycle (clk high 5 ns to 10 ns) and one
* decision cycle (15 ns to 20 ns). vin moves from the preset level to
* the trial level at 12.5 ns, while the latch is in reset.

vdd  vdd  0 1.8
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vsel sel  0 pulse(0 1 12.5n 100p 100p 1 2)

* ------------------------------------------------------------------
* Units under test
* ------------------------------------------------------------------
* Index order of the control block: upper0 upper1 lower0 lower1 unit0
* unit1. A trailing 0 presets at vref - 50 mV, a trailing 1 at
* vref + 50 mV.

vtry_upper0 try_upper0 0 {vref}
vtry_upper1 try_upper1 0 {vref}
vtry_lower0 try_lower0 0 {vref}
vtry_lower1 try_lower1 0 {vref}
vtry_unit0  try_unit0  0 {vref}
vtry_unit1  try_unit1  0 {vref}

vlow  low  0 {vref-preset}
vhigh high 0 {vref+preset}

bin_upper0 in_upper0 0 v = v(low)  + (v(try_upper0) - v(low))*v(sel)
bin_upper1 in_upper1 0 v = v(high) + (v(try_upper1) - v(high))*v(sel)
bin_lower0 in_lower0 0 v = v(low)  + (v(try_lower0) - v(low))*v(sel)
bin_lower1 in_lower1 0 v = v(high) + (v(try_lower1) - v(high))*v(sel)
bin_unit0  in_unit0  0 v = v(low)  + (v(try_unit0)  - v(low))*v(sel)
bin_unit1  in_unit1  0 v = v(high) + (v(try_unit1)  - v(high))*v(sel)

xupper0 clk in_upper0 vref hit_upper0 vdd vss plan_nand_upper
xupper1 clk in_upper1 vref hit_upper1 vdd vss plan_nand_upper
xlower0 clk in_lower0 vref hit_lower0 vdd vss plan_nand_lower
xlower1 clk in_lower1 vref hit_lower1 vdd vss plan_nand_lower
xunit0  clk in_unit0  vref hit_unit0  vdd vss sflash_unit
xunit1  clk in_unit1  vref hit_unit1  vdd vss sflash_unit

chit_upper0 hit_upper0 0 20f
chit_upper1 hit_upper1 0 20f
chit_lower0 hit_lower0 0 20f
chit_lower1 hit_lower1 0 20f
chit_unit0  hit_unit0  0 20f
chit_unit1  hit_unit1  0 20f

* ------------------------------------------------------------------
* Bisection and decision delay
* ------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(hit_upper0) v(hit_upper1) v(hit_lower0) v(hit_lower1) v(hit_unit0) v(hit_unit1)

compose previous values 0 1 0 1 0 1
let vref           = 0.9
let lo             = vector(6)*0 + vref - 25m
let hi             = vector(6)*0 + vref + 25m
let resolution     = 0.05m
let trial          = lo
let hits           = vector(6)*0
let presets        = vector(6)*0
let preset_errors  = 0
let bracket_errors = 0

* Passes 0 and 1 check the bracket, then each pass halves it.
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

  let k = 0
  foreach name upper0 upper1 lower0 lower1 unit0 unit1
    alter vtry_$name dc = trial[k]
    let k = k + 1
  end

  tran 1p 25n 0 10p

  let k = 0
  foreach name upper0 upper1 lower0 lower1 unit0 unit1
    meas tran hit_end find v(hit_$name) at=24.9n
    meas tran hit_preset find v(hit_$name) at=14.9n
    let hits[k] = hit_end gt 0.9
    let presets[k] = hit_preset gt 0.9
    let k = k + 1
  end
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

let trip = (lo + hi)/2
let offset = (trip - vref)*1e3

* Decision delay at 1 mV and 0.1 mV beyond each trip point
* The overdrive is counted from the middle of the final bracket, so it
* is uncertain by half the resolution. Set resolution to 1u when tau is
* to be taken from the two delays.
compose overdrives values 1m 0.1m
let edge_first = vector(12)*0
let edge_last  = vector(12)*0
let hits_final = vector(12)*0
let run = 0
while run lt 2
  let trial = trip + overdrives[run]*(1 - 2*previous)
  let k = 0
  foreach name upper0 upper1 lower0 lower1 unit0 unit1
    alter vtry_$name dc = trial[k]
    let k = k + 1
  end

  tran 1p 25n 0 10p

  meas tran clk_edge when v(clk)=0.9 rise=2
  let k = 0
  foreach name upper0 upper1 lower0 lower1 unit0 unit1
    meas tran hit_first when v(hit_$name)=0.9 cross=1 td=15n
    meas tran hit_last when v(hit_$name)=0.9 cross=last td=15n
    meas tran hit_end find v(hit_$name) at=24.9n
    let edge_first[6*run + k] = (hit_first - clk_edge)*1e12
    let edge_last[6*run + k]  = (hit_last - clk_edge)*1e12
    let hits_final[6*run + k] = hit_end gt 0.9
    let k = k + 1
  end
  destroy all
  let run = run + 1
end

* Results
let passes = pass
let wrong_decisions = vecmax(abs(hits_final[0,5] - (1 - previous))) + vecmax(abs(hits_final[6,11] - (1 - previous)))
let extra_edges = vecmax(abs(edge_last - edge_first) gt 1)
let offset_upper_prev0_mv = offset[0]
let offset_upper_prev1_mv = offset[1]
let offset_lower_prev0_mv = offset[2]
let offset_lower_prev1_mv = offset[3]
let offset_unit_prev0_mv  = offset[4]
let offset_unit_prev1_mv  = offset[5]
let memory_upper_mv = offset[0] - offset[1]
let memory_lower_mv = offset[2] - offset[3]
let memory_unit_mv  = offset[4] - offset[5]
let delay_unit_rise_1mv_ps   = edge_first[4]
let delay_unit_fall_1mv_ps   = edge_first[5]
let delay_unit_rise_0p1mv_ps = edge_first[10]
let delay_unit_fall_0p1mv_ps = edge_first[11]
echo unit_memory results
print passes preset_errors bracket_errors wrong_decisions extra_edges
print offset_upper_prev0_mv offset_upper_prev1_mv memory_upper_mv
print offset_lower_prev0_mv offset_lower_prev1_mv memory_lower_mv
print offset_unit_prev0_mv offset_unit_prev1_mv memory_unit_mv
print delay_unit_rise_1mv_ps delay_unit_fall_1mv_ps
print delay_unit_rise_0p1mv_ps delay_unit_fall_0p1mv_ps
.endc

.end
