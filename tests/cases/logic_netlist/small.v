module small (clk,
    hit,
    y,
    VDD,
    VSS);
 input clk;
 input [1:0] hit;
 output y;
 inout VDD;
 inout VSS;

 wire \stage_0/_0_ ;

 sky130_fd_sc_hd__buf_2 input1 (.A(hit[0]),
    .X(\stage_0/_0_ ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__nand2_1 \stage_0/gate (.A(\stage_0/_0_ ),
    .B(hit[1]),
    .Y(y),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_1 FILLER_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
