`timescale 1ns / 1ps

module voust_macro #(
    parameter integer SEED = 1,
    // delays (ns)
    parameter real T_PCH_RISE = 0.1,
    parameter real T_GATE = 0.1,
    parameter real T_SAE = 1.1,
    parameter real T_DONE = 0.8,
    parameter real T_Q = 0.3,
    parameter real T_PCH_FALL = 0.6
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    logic        PCH_N;
    logic        CEQ;
    logic        WEQ;
    logic [3:0]  AQ;
    logic [15:0] DQ;

    voust_ctrl ctrl (
        .CLK(CLK), .PCH_N(PCH_N), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D),
        .CEQ(CEQ), .WEQ(WEQ), .AQ(AQ), .DQ(DQ)
    );

    // timing block
    logic        access;
    logic        WLEN;
    logic        WEN;
    logic        SAE;
    logic        wlen_delayed;
    logic        read_set;
    logic        read_done;
    logic [15:0] word_line;
    logic        word_line_up;

    assign access = CLK & CEQ;
    assign word_line_up = |word_line;
    assign #(T_PCH_RISE, T_PCH_FALL) PCH_N = access | word_line_up;
    assign #T_GATE WLEN = PCH_N & CLK & CEQ & ~read_done;
    assign WEN = WLEN & WEQ;
    assign #T_SAE wlen_delayed = WLEN;
    assign SAE = WLEN & wlen_delayed & ~WEQ;
    assign #T_DONE read_set = SAE;

    always_latch begin
        if (access === 1'b0)
            read_done = 1'b0;
        else if (read_set === 1'b1)
            read_done = 1'b1;
    end

    // row decoder, WLEN in its last gate
    function automatic logic [15:0] decode(input logic [3:0] address);
        if ($isunknown(address))
            return 'x;
        return 16'b1 << address;
    endfunction

    // An address that moves while WLEN is up raises its own line before the old one has fallen.
    // The model keeps both up to the end of the access, so the clash is always seen.
    logic [15:0] selected;

    always @(WLEN or AQ) begin
        if (WLEN === 1'b0)
            selected = '0;
        else if (WLEN === 1'b1)
            selected = selected | decode(AQ);
        else
            selected = 'x;
    end

    always @(selected)
        word_line <= #T_GATE selected;

    // columns
    // The bitlines keep the write levels from the write driver's start until the precharge is
    // back, so a word line that rises in that time is written too.
    logic        bitlines_written;
    logic [15:0] bitline_data;
    logic [15:0] touched;

    always_latch begin
        if (PCH_N === 1'b0)
            bitlines_written = 1'b0;
        else if (WEN === 1'b1)
            bitlines_written = 1'b1;
    end

    always_latch begin
        if (WEN === 1'b1)
            bitline_data = DQ;
    end

    always @(PCH_N or word_line) begin
        if (PCH_N === 1'b0)
            touched = '0;
        else
            touched = touched | word_line;
    end

    // array
    logic [15:0] stored [16];
    integer      power_up = SEED;

    initial
        for (int i = 0; i < 16; i++)
            stored[i] = $random(power_up);

    always @(word_line or bitlines_written or bitline_data)
        for (int i = 0; i < 16; i++)
            if (bitlines_written === 1'b1 && word_line[i] !== 1'b0)
                stored[i] = (word_line[i] === 1'b1) ? bitline_data : 'x;

    // sense amplifier and output latch
    // Write levels on the bitlines are what the amplifier then reads. Cells that share the
    // bitlines and disagree leave their bit unknown.
    function automatic logic [15:0] bitline_value();
        logic [15:0] value;
        bit          first;
        value = 'x;
        first = 1'b1;
        if (bitlines_written === 1'b1)
            return bitline_data;
        for (int i = 0; i < 16; i++)
            if (touched[i] !== 1'b0) begin
                if (touched[i] !== 1'b1)
                    return 'x;
                if (first)
                    value = stored[i];
                else
                    for (int b = 0; b < 16; b++)
                        if (value[b] !== stored[i][b])
                            value[b] = 1'bx;
                first = 1'b0;
            end
        return value;
    endfunction

    logic [15:0] sensed;
    logic        sae_late;

    always @(posedge SAE)
        sensed = bitline_value();

    always @(SAE)
        sae_late <= #T_Q SAE;

    always_latch begin
        if (RST_N === 1'b0)
            Q = '0;
        else if (sae_late === 1'b1)
            Q = sensed;
    end

    // latched inputs that move under a raised word line
    integer slips = 0;

    task automatic slip(input string what);
        slips++;
        $display("FAIL %0.3f ns: %s moved while word line %h is up", $realtime, what, word_line);
    endtask

    always @(AQ)
        if (word_line_up === 1'b1)
            slip("AQ");

    always @(DQ)
        if (word_line_up === 1'b1)
            slip("DQ");

    always @(WEQ)
        if (word_line_up === 1'b1)
            slip("WEQ");

endmodule
