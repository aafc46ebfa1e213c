module logic_small (clk,
    count,
    out,
    hit,
    nth);
 input clk;
 output count;
 output out;
 input [2:0] hit;
 input [1:0] nth;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire net1;
 wire net2;
 wire net6;
 wire net7;
 wire clknet_0_clk;

 sky130_fd_sc_hd__inv_1 _10_ (.A(hit[2]),
    .Y(_02_));
 sky130_fd_sc_hd__nor2_1 _11_ (.A(_02_),
    .B(nth[0]),
    .Y(_03_));
 sky130_fd_sc_hd__nand3_1 _12_ (.A(net1),
    .B(net2),
    .C(_03_),
    .Y(_04_));
 sky130_fd_sc_hd__xnor2_1 _13_ (.A(_04_),
    .B(nth[1]),
    .Y(_00_));
 sky130_fd_sc_hd__xor2_1 _14_ (.A(net1),
    .B(net2),
    .X(_01_));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \count$_DFF_P_  (.D(_01_),
    .Q(net6),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \out$_DFF_P_  (.D(_00_),
    .Q(net7),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 input1 (.A(hit[0]),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input2 (.A(hit[1]),
    .X(net2));
 sky130_fd_sc_hd__buf_2 output6 (.A(net6),
    .X(count));
 sky130_fd_sc_hd__buf_2 output7 (.A(net7),
    .X(out));
endmodule
