* power_bank.spice    clock buffer and one unit, wiring only
.subckt power_bank clk vin vref hit[3] vdd vss
Cw0 clkb vss 10f
Cw1 clkn vss 2f
Cw2 clk vss 5f
Cw3 xunit[3]_dn1 vss 1f
Cw4 xunit[3]_dn2 vss 1f
Cw5 xunit[3]_outp vss 3f
Cw6 xunit[3]_outn vss 3f
Cw7 xunit[3]_set vss 2f
Cw8 xunit[3]_rst vss 2f
Cw9 xunit[3]_q vss 4f
Cw10 xunit[3]_qb vss 4f
Cw11 xunit[3]_q xunit[3]_qb 0.5f
Cw12 xunit[3]_x1 vdd 1f
Cw13 xunit[3]_x2 vdd 1f
Cw14 hit[3] vss 2f
Cw16 xunit[3]_tail vss 4f
Cw17 net_1_5_2 vss 7f
Cw18 vin vref 1f
.ends power_bank
