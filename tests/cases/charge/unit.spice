* unit nets with round capacitances for the charge estimate
.subckt sflash_unit clk vin vref hit vdd vss
X0 tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.5 ps=1 w=1 l=0.15
Cw0 dn1 vss 1f
Cw1 dn2 vss 1f
Cw2 outp vss 3f
Cw3 outn vss 3f
Cw4 set vss 2f
Cw5 rst vss 2f
Cw6 q vss 4f
Cw7 qb vss 4f
Cw8 q qb 0.5f
Cw9 x1 vss 1f
Cw10 x2 vss 1f
Cw11 hit vss 2f
Cw13 tail vss 4f
Cw14 clk vss 2.1f
.ends sflash_unit
