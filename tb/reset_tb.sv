`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF = 5.0;
    localparam real SETTLE = 10.0;
    localparam real STEP = 0.25;
    localparam integer CYCLES = 40;
    localparam integer SHOWN = 20;
    localparam real WATCHDOG = 10000.0;

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic [15:0] Q;

    voust_macro dut (.CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q));

    integer seed = 3;
    integer unknowns = 0;
    integer samples = 0;
    bit     done = 1'b0;

    // a pin at 0, 1, unknown or floating
    function automatic logic pad();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic random_pads;
        CE = pad();
        WE = pad();
        foreach (A[i])
            A[i] = pad();
        foreach (D[i])
            D[i] = pad();
    endtask

    task automatic random_inputs;
        {CE, WE, A, D} = $random(seed);
    endtask

    // CEQ, WEQ, AQ, DQ and Q, sampled from SETTLE ns after power-up to the end
    logic [37:0] outputs;
    assign outputs = {dut.CEQ, dut.WEQ, dut.AQ, dut.DQ, Q};

    initial begin
        #(WATCHDOG);
        $display("watchdog: no end by %0.0f ns", WATCHDOG);
        $finish(1);
    end

    initial begin
        #(SETTLE + 0.1);
        while (!done) begin
            samples++;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknowns++;
            if ($isunknown(outputs) && unknowns <= SHOWN)
                $display("unknown at %0.2f ns: CEQ %b WEQ %b AQ %b DQ %b Q %b", $realtime,
                         dut.CEQ, dut.WEQ, dut.AQ, dut.DQ, Q);
            #(STEP);
        end
    end

    initial begin
        // power-up: RST_N low, every other pin unknown
        RST_N = 1'b0;
        CLK = 1'bx;
        {CE, WE, A, D} = 'x;
        #(20.0);

        // reset held with the clock running and random or floating inputs
        CLK = 1'b0;
        repeat (6) begin
            random_pads();
            #(HALF / 2);
            random_pads();
            #(HALF / 2);
            CLK = ~CLK;
        end
        CLK = 1'b1;

        // release in the CLK-high half; inputs valid before the latches open
        #(2.0);
        RST_N = 1'b1;
        #(1.0);
        random_inputs();
        #(HALF - 3.0);

        // random accesses
        repeat (CYCLES) begin
            CLK = 1'b0;
            random_inputs();
            #(HALF);
            CLK = 1'b1;
            #(HALF);
        end

        // reset again in the middle of an access, inputs floating meanwhile, released with CLK low
        CLK = 1'b0;
        {CE, WE, A, D} = {2'b11, 4'd5, 16'h5aa5};
        #(HALF);
        CLK = 1'b1;
        #(0.5);
        RST_N = 1'b0;
        random_pads();
        #(HALF - 0.5);
        repeat (2) begin
            CLK = 1'b0;
            random_pads();
            #(HALF);
            CLK = 1'b1;
            #(HALF);
        end
        CLK = 1'b0;
        random_inputs();
        #(2.0);
        RST_N = 1'b1;
        #(HALF - 2.0);
        CLK = 1'b1;
        #(HALF);
        repeat (CYCLES) begin
            CLK = 1'b0;
            random_inputs();
            #(HALF);
            CLK = 1'b1;
            #(HALF);
        end

        done = 1'b1;
        #(STEP);
        $display("samples %0d of %0d bits", samples, $bits(outputs));
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
