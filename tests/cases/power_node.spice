* power_node.spice    three nets for a node capacitance sum
.subckt power_node a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.1 ps=1.2 w=0.5 l=0.15
X1 vdd a b vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2
+ as=0.25 ps=1.8 w=1 l=0.2
Cw0 a b 1.5e-15
Cw1 a vss 0.25f
Cw2 g a 2e-16
.ends power_node
