module voust_ctrl (
    input  logic        CLK,
    input  logic        PCH_N,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        CEQ,
    output logic        WEQ,
    output logic [3:0]  AQ,
    output logic [15:0] DQ
);

    // open only while CLK and PCH_N are both low: PCH_N falls once every word line is down
    logic gate_n;
    assign gate_n = CLK | PCH_N;

    // WE, A and D clear only while PCH_N is low, so a reset never moves a raised word line
    logic clear_n;
    assign clear_n = RST_N | PCH_N;

    always_latch begin
        if (!RST_N)
            CEQ = 1'b0;
        else if (!gate_n)
            CEQ = CE;
    end

    always_latch begin
        if (!clear_n) begin
            WEQ = 1'b0;
            AQ  = '0;
            DQ  = '0;
        end else if (!gate_n) begin
            WEQ = WE;
            AQ  = A;
            DQ  = D;
        end
    end

endmodule
