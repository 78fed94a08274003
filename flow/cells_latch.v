// latches with an active-low clear map to sg13g2_dllrq_1 (GATE_N low: open, RESET_B low: Q = 0);
// the clear stays on RESET_B, never folded into D and the enable as logic

module \$_DLATCH_NN0_ (input E, input R, input D, output Q);
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(R), .Q(Q));
endmodule

module \$_DLATCH_PN0_ (input E, input R, input D, output Q);
    wire gate_n;
    \$_NOT_ enable_inverter (.A(E), .Y(gate_n));
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(gate_n), .RESET_B(R), .Q(Q));
endmodule

module \$_DLATCH_NP0_ (input E, input R, input D, output Q);
    wire reset_b;
    \$_NOT_ reset_inverter (.A(R), .Y(reset_b));
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(reset_b), .Q(Q));
endmodule

module \$_DLATCH_PP0_ (input E, input R, input D, output Q);
    wire gate_n, reset_b;
    \$_NOT_ enable_inverter (.A(E), .Y(gate_n));
    \$_NOT_ reset_inverter (.A(R), .Y(reset_b));
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(gate_n), .RESET_B(reset_b), .Q(Q));
endmodule

// plain latches, as the platform maps them
module \$_DLATCH_P_ (input E, input D, output Q);
    sg13g2_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(1'b1), .Q(Q));
endmodule
