* clk couples more to b, listed last
.subckt clk_near_b clk a b vdd vss
Cw0 clk a 7e-16
Cw1 clk b 1.2e-15
Cw2 clk vss 2e-15
.ends clk_near_b
