* clk couples more to a, listed last
.subckt clk_near_a clk a b vdd vss
Cw0 clk b 7e-16
Cw1 clk a 1.2e-15
Cw2 clk vss 2e-15
.ends clk_near_a
