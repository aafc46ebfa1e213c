offset ramp through the comparator bank
* ------------------------------------------------------------------
* bank_ramp.sp    offset ramp and power of the comparator bank
* ------------------------------------------------------------------
* sugra.sflash.ramp_bench writes the run's deck from this one. The
* kit and the extracted bank come in after the title line, with the
* parameters samples, tstep, tstop, power_from and power_to, and the
* hit load of signoff/hit_load.spice.

.param vref  = 0.9

* ------------------------------------------------------------------
* Supplies, clock and input
* ------------------------------------------------------------------
* vin moves 1 ns into each cycle, while the units are in reset. The
* evaluation that starts at a rising edge is read 0.1 ns before the
* next rising edge, and it is paired with vin 0.1 ns before its own
* edge, because vin has moved on by the time hit is read.

vdd  vdd  0 {vdd}
vss  vss  0 0
vrf  vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vin  vin  0 pwl(RAMP)

xbank clk vin vref h30 h29 h28 h27 h26 h25 h24 h23 h22 h21 h20 h19 h18 h17 h16
+ h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 vdd vss sflash_bank

* routed hit wire and logic input
ch0  h0  0 {hit_load}
ch1  h1  0 {hit_load}
ch2  h2  0 {hit_load}
ch3  h3  0 {hit_load}
ch4  h4  0 {hit_load}
ch5  h5  0 {hit_load}
ch6  h6  0 {hit_load}
ch7  h7  0 {hit_load}
ch8  h8  0 {hit_load}
ch9  h9  0 {hit_load}
ch10 h10 0 {hit_load}
ch11 h11 0 {hit_load}
ch12 h12 0 {hit_load}
ch13 h13 0 {hit_load}
ch14 h14 0 {hit_load}
ch15 h15 0 {hit_load}
ch16 h16 0 {hit_load}
ch17 h17 0 {hit_load}
ch18 h18 0 {hit_load}
ch19 h19 0 {hit_load}
ch20 h20 0 {hit_load}
ch21 h21 0 {hit_load}
ch22 h22 0 {hit_load}
ch23 h23 0 {hit_load}
ch24 h24 0 {hit_load}
ch25 h25 0 {hit_load}
ch26 h26 0 {hit_load}
ch27 h27 0 {hit_load}
ch28 h28 0 {hit_load}
ch29 h29 0 {hit_load}
ch30 h30 0 {hit_load}

* ------------------------------------------------------------------
* Ramp and power
* ------------------------------------------------------------------

.control
set num_threads=1
save v(vin) v(vdd) i(vdd) v(h0) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7)
+ v(h8) v(h9) v(h10) v(h11) v(h12) v(h13) v(h14) v(h15) v(h16) v(h17) v(h18)
+ v(h19) v(h20) v(h21) v(h22) v(h23) v(h24) v(h25) v(h26) v(h27) v(h28) v(h29) v(h30)
tran $&tstep $&tstop

* power cycles, where the run has them
if power_to gt power_from
  meas tran supply avg v(vdd) from=$&power_from to=$&power_to
  meas tran current avg i(vdd) from=$&power_from to=$&power_to
  let power_uw = -current*supply*1e6
  echo power_uw = $&power_uw
end

* one line per evaluation
echo cycle vin h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16 h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 > bank_ramp.txt
let k = 0
while k lt samples
  let edge = k*10n + 4.9n
  let at = edge + 10n
  meas tran vin_k find v(vin) at=$&edge
  set line = ( $&k $&vin_k )
  let unit = 0
  while unit lt 31
    meas tran hit_k find v(h$&unit) at=$&at
    set line = ( $line $&hit_k )
    let unit = unit + 1
  end
  echo $line >> bank_ramp.txt
  let k = k + 1
end
.endc

.end
