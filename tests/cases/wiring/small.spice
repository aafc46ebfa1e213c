* small latch for the wiring report
.subckt small clk a b vdd vss
X0 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 b a tail vss sky130_fd_pr__nfet_01v8
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 a clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 b clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 tail clk vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a b 3e-16
Cw1 a clk 1.2f
Cw2 clk b 7.1e-16
Cw3 a vss 5e-16
Cw4 vdd a
+ 0.25fF
Cw5 a 0 1e-16
Cw6 b vdd 4e-16
Cw7 clk vss 9.5237e-16
Cw8 a a 2e-15
.ends small
