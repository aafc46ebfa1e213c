unit charge per cycle with hit toggling
* ------------------------------------------------------------------
* unit_charge.sp    vdd and clk charge of sflash_unit
* ------------------------------------------------------------------

.param swing = 50m

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* clk is high from 1 ns in every 10 ns cycle. vin moves 8.5 ns into
* each cycle, while the unit is in reset, and alternates 50 mV above
* and below vref, so that hit toggles every cycle. Cycle 0 decides 0.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vdd/2}
vclk clk  0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vin  vin  0 pulse({vdd/2 - swing} {vdd/2 + swing} 8.5n 100p 100p 9.9n 20n)

xunit clk vin vref hit vdd vss sflash_unit
chit  hit 0 {hit_load}

* ------------------------------------------------------------------
* Trace
* ------------------------------------------------------------------
* The post script leaves out four cycles, then takes the charge over
* the next six, from rising edge to rising edge, so the trace runs
* past the rising edge at 101 ns. It integrates over the solver's own
* timepoints, so the trace is written unsampled and with twelve
* digits.
* A largest step of 10 ps gave the charge of a 5 ps step within
* 0.01% at tt.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(hit) v(vin) v(vref) v(vdd) i(vdd) i(vclk)
tran 2p 102n 0 10p
wrdata unit_charge.txt v(clk) v(hit) v(vin) v(vref) v(vdd) i(vdd) i(vclk)
.endc

.end
