module voust_ctrl (CLK,
    PCH_N,
    RST_N,
    D,
    DQ);
 input CLK;
 input PCH_N;
 input RST_N;
 input [1:0] D;
 output [1:0] DQ;

 wire gate_n;
 wire clear_n;
 wire net1;
 wire \DQ[1]$latch_out ;
 wire spare;

 sg13g2_or2_1 _0_ (.A(CLK),
    .B(PCH_N),
    .X(gate_n));
 sg13g2_or2_1 _1_ (.A(PCH_N),
    .B(RST_N),
    .X(clear_n));
 sg13g2_buf_1 input1 (.A(D[0]),
    .X(net1));
 sg13g2_dllrq_1 \DQ[0]$_DLATCH_NN0_  (.D(net1),
    .GATE_N(gate_n),
    .Q(DQ[0]),
    .RESET_B(clear_n));
 sg13g2_dllrq_1 \DQ[1]$_DLATCH_NN0_  (.D(D[1]),
    .GATE_N(gate_n),
    .Q(\DQ[1]$latch_out ),
    .RESET_B(clear_n));
 sg13g2_buf_2 clkload0 (.A(gate_n));
 sg13g2_nand2_1 spare_gate (.A(RST_N),
    .B(1'b1),
    .Y(spare));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_1 ();
 assign DQ[1] = \DQ[1]$latch_out ;
endmodule
