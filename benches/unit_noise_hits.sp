unit noise, decisions with a trnoise source at the input
* ------------------------------------------------------------------
* unit_noise_hits.sp    P(hit) of sflash_unit under input noise
* ------------------------------------------------------------------

.param vref = 0.9

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
* clk is high for 5 ns of every 6 ns, as long as in the bank at
* 100 MHz, because decisions near the trip point take a good part of
* that at ss_hot. hit is sampled every 6 ns, 100 ps before a rising
* edge, so that sample k + 2 holds decision k.

vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
vclk clk  0 pulse(0 {vdd} 6.1n 50p 50p 4.95n 6n)

* ------------------------------------------------------------------
* Units at five levels
* ------------------------------------------------------------------
* level0 to level4, na and nt come from the driver. Each unit has its
* own trnoise source, so the five draws are independent.

.subckt noisy_unit clk level vref hit vdd vss
vnoise vin level trnoise({na} {nt} 0 0)
xunit  clk vin vref hit vdd vss sflash_unit
chit   hit 0 {hit_load}
.ends

vlevel0 level0 0 {level0}
vlevel1 level1 0 {level1}
vlevel2 level2 0 {level2}
vlevel3 level3 0 {level3}
vlevel4 level4 0 {level4}

x0 clk level0 vref hit0 vdd vss noisy_unit
x1 clk level1 vref hit1 vdd vss noisy_unit
x2 clk level2 vref hit2 vdd vss noisy_unit
x3 clk level3 vref hit3 vdd vss noisy_unit
x4 clk level4 vref hit4 vdd vss noisy_unit

* ------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------

.control
set num_threads=1
save v(hit0) v(hit1) v(hit2) v(hit3) v(hit4)

let stop = (cycles + 1)*6n
tran 6n $&stop
linearize v(hit0) v(hit1) v(hit2) v(hit3) v(hit4)
wrdata unit_noise_hits.txt v(hit0) v(hit1) v(hit2) v(hit3) v(hit4)
.endc

.end
