kickback of the comparator bank onto its input
* ------------------------------------------------------------------
* kickback.sp    input disturbance of sflash_bank, two sources
* ------------------------------------------------------------------

.param vref    = 0.9
.param rsource = 1k
.param cfloat  = 0.65p

* ------------------------------------------------------------------
* Supplies, clock and input
* ------------------------------------------------------------------
* Two copies of the bank run side by side. One takes vin from a 0.9 V
* source through 1 kOhm, the other from a floating capacitor of the
* column load of release 0.2, charged to 0.9 V before the first edge.
* Each kick is read against the source, or against the capacitor's
* level before the first edge.

vdd  vdd  0 {vdd}
vss  vss  0 0
vrf  vref 0 {vref}
vsrc src  0 {vref}
vclk clk  0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

rin  src vin_r {rsource}
cin  vin_c 0 {cfloat}
.ic v(vin_c)={vref}

xres clk vin_r vref hr30 hr29 hr28 hr27 hr26 hr25 hr24 hr23 hr22 hr21 hr20
+ hr19 hr18 hr17 hr16 hr15 hr14 hr13 hr12 hr11 hr10 hr9 hr8 hr7 hr6 hr5 hr4
+ hr3 hr2 hr1 hr0
+ vdd vss sflash_bank
xcap clk vin_c vref hc30 hc29 hc28 hc27 hc26 hc25 hc24 hc23 hc22 hc21 hc20
+ hc19 hc18 hc17 hc16 hc15 hc14 hc13 hc12 hc11 hc10 hc9 hc8 hc7 hc6 hc5 hc4
+ hc3 hc2 hc1 hc0
+ vdd vss sflash_bank

* the joined block's hit load
chr0  hr0  0 {hit_load}
chr1  hr1  0 {hit_load}
chr2  hr2  0 {hit_load}
chr3  hr3  0 {hit_load}
chr4  hr4  0 {hit_load}
chr5  hr5  0 {hit_load}
chr6  hr6  0 {hit_load}
chr7  hr7  0 {hit_load}
chr8  hr8  0 {hit_load}
chr9  hr9  0 {hit_load}
chr10 hr10 0 {hit_load}
chr11 hr11 0 {hit_load}
chr12 hr12 0 {hit_load}
chr13 hr13 0 {hit_load}
chr14 hr14 0 {hit_load}
chr15 hr15 0 {hit_load}
chr16 hr16 0 {hit_load}
chr17 hr17 0 {hit_load}
chr18 hr18 0 {hit_load}
chr19 hr19 0 {hit_load}
chr20 hr20 0 {hit_load}
chr21 hr21 0 {hit_load}
chr22 hr22 0 {hit_load}
chr23 hr23 0 {hit_load}
chr24 hr24 0 {hit_load}
chr25 hr25 0 {hit_load}
chr26 hr26 0 {hit_load}
chr27 hr27 0 {hit_load}
chr28 hr28 0 {hit_load}
chr29 hr29 0 {hit_load}
chr30 hr30 0 {hit_load}
chc0  hc0  0 {hit_load}
chc1  hc1  0 {hit_load}
chc2  hc2  0 {hit_load}
chc3  hc3  0 {hit_load}
chc4  hc4  0 {hit_load}
chc5  hc5  0 {hit_load}
chc6  hc6  0 {hit_load}
chc7  hc7  0 {hit_load}
chc8  hc8  0 {hit_load}
chc9  hc9  0 {hit_load}
chc10 hc10 0 {hit_load}
chc11 hc11 0 {hit_load}
chc12 hc12 0 {hit_load}
chc13 hc13 0 {hit_load}
chc14 hc14 0 {hit_load}
chc15 hc15 0 {hit_load}
chc16 hc16 0 {hit_load}
chc17 hc17 0 {hit_load}
chc18 hc18 0 {hit_load}
chc19 hc19 0 {hit_load}
chc20 hc20 0 {hit_load}
chc21 hc21 0 {hit_load}
chc22 hc22 0 {hit_load}
chc23 hc23 0 {hit_load}
chc24 hc24 0 {hit_load}
chc25 hc25 0 {hit_load}
chc26 hc26 0 {hit_load}
chc27 hc27 0 {hit_load}
chc28 hc28 0 {hit_load}
chc29 hc29 0 {hit_load}
chc30 hc30 0 {hit_load}

* ------------------------------------------------------------------
* Trace
* ------------------------------------------------------------------
* Eleven cycles: the first settles, the next ten are read by
* sugra.analysis.kickback.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(src) v(vin_r) v(vin_c) v(clk)
tran 10p 115n 0 50p
wrdata kickback.txt v(clk) v(src) v(vin_r) v(vin_c)
.endc

.end
