* a capacitor value that is not a number
.subckt garbled clk a vdd vss
X0 a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 a clk 1.2x
Cw1 a vss 5e-16
.ends garbled
