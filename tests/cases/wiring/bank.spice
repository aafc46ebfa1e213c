* two units of a bank, flattened without a subcircuit
X0 xunit[0]_outp xunit[0]_outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X1 xunit[1]_outp xunit[1]_outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Cw0 clkb xunit[0]_outp 1.2e-15
Cw1 clkb xunit[1]_outp 1.3e-15
Cw2 xunit[1]_outp xunit[1]_outn 2e-16
Cw3 xunit[0]_outp xunit[1]_outp 5e-17
Cw4 xunit[1]_outp vss 4e-16
