`timescale 1ns / 1ps

module voust_tb;

    localparam real PERIOD = 10.0;
    localparam real HOLD = 0.5;
    localparam real Q_DUE = 2.5;
    localparam real WRITE_DONE = 0.8;
    localparam integer RANDOM_CYCLES = 3000;
    localparam real WATCHDOG = 100000.0;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic [15:0] Q;

    voust_macro dut (.CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q));

    always #(PERIOD / 2) CLK = ~CLK;

    // a bench that loses its way ends here, with no figure
    initial begin
        #(WATCHDOG);
        $display("watchdog: no end by %0.0f ns", WATCHDOG);
        $finish(1);
    end

    integer      seed = 1;
    integer      failures = 0;
    integer      reads = 0;
    integer      cycles = 0;

    // reference memory; a word cut by a reset may hold either of two values
    logic [15:0] expected [16];
    logic [15:0] alternative [16];
    bit          either [16];
    logic [15:0] q_expected;
    bit          q_may_change = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // Q moves only in a read (or to 0 on reset)
    always @(Q)
        if (RST_N === 1'b1 && !q_may_change)
            fail($sformatf("Q moved to %h outside a read", Q));

    function automatic integer random_below(input integer n);
        return $unsigned($random(seed)) % n;
    endfunction

    // one access from a CLK fall: inputs change setup_at ns after the fall. With scramble they
    // take random values HOLD ns after the rise, which the closed latches must ignore.
    task automatic drive(input logic ce, input logic we, input logic [3:0] a, input logic [15:0] d,
                         input real setup_at);
        if (setup_at > 0.0)
            #(setup_at);
        CE = ce;
        WE = we;
        A = a;
        D = d;
    endtask

    task automatic run(input bit scramble);
        logic       ce, we;
        logic [3:0] a;
        logic [15:0] d;
        ce = CE;
        we = WE;
        a = A;
        d = D;
        @(posedge CLK);
        cycles++;
        q_may_change = ce && !we;
        #(HOLD);
        if (scramble)
            {CE, WE, A, D} = $random(seed);
        #(Q_DUE - HOLD);
        q_may_change = 1'b0;
        if (ce && !we) begin
            reads++;
            if (either[a]) begin
                if (Q !== expected[a] && Q !== alternative[a])
                    fail($sformatf("read of word %0d cut by a reset gave %h, expected %h or %h",
                                   a, Q, expected[a], alternative[a]));
                else
                    expected[a] = Q;
                either[a] = 1'b0;
            end else if (Q !== expected[a])
                fail($sformatf("read of word %0d gave %h, expected %h", a, Q, expected[a]));
            q_expected = expected[a];
        end else if (Q !== q_expected)
            fail($sformatf("Q is %h after a cycle without a read, expected %h", Q, q_expected));
        if (ce && we) begin
            expected[a] = d;
            either[a] = 1'b0;
        end
        @(negedge CLK);
    endtask

    task automatic cycle(input logic ce, input logic we, input logic [3:0] a, input logic [15:0] d,
                         input real setup_at = 0.0, input bit scramble = 1'b0);
        drive(ce, we, a, d, setup_at);
        run(scramble);
    endtask

    task automatic write(input logic [3:0] a, input logic [15:0] d);
        cycle(1'b1, 1'b1, a, d);
    endtask

    task automatic read(input logic [3:0] a);
        cycle(1'b1, 1'b0, a, $random(seed));
    endtask

    task automatic read_all;
        for (int i = 0; i < 16; i++)
            read(i);
    endtask

    task automatic check_q(input string when);
        if (Q !== q_expected)
            fail($sformatf("Q is %h %s, expected %h", Q, when, q_expected));
    endtask

    // RST_N falls `at` ns after the CLK rise of an access and stays low for one more period.
    // Afterwards Q is 0 and every other word holds. A write cut before WRITE_DONE may leave its
    // word old or new, since the cell may not have flipped yet; a later one has written it.
    task automatic reset_during(input logic we, input logic [3:0] a, input logic [15:0] d,
                                input real at, input bit release_high);
        drive(1'b1, we, a, d, 0.0);
        @(posedge CLK);
        q_may_change = !we;
        #(at);
        RST_N = 1'b0;
        q_may_change = 1'b0;
        q_expected = '0;
        if (we && at >= WRITE_DONE) begin
            expected[a] = d;
            either[a] = 1'b0;
        end else if (we && d !== expected[a]) begin
            alternative[a] = d;
            either[a] = 1'b1;
        end
        #(0.01);
        check_q("just after RST_N fell");
        {CE, WE, A, D} = $random(seed);
        @(negedge CLK);
        #(1.0);
        check_q("during reset");
        @(posedge CLK);
        {CE, WE, A, D} = $random(seed);
        if (release_high) begin
            #(1.0);
            RST_N = 1'b1;
            @(negedge CLK);
            drive(1'b1, 1'b0, a, $random(seed), 0.0);
        end else begin
            @(negedge CLK);
            drive(1'b1, 1'b0, a, $random(seed), 1.0);
            #(1.0);
            RST_N = 1'b1;
        end
        check_q("after reset, before the first read");
        run(1'b0);
    endtask

    real         reset_at_write [4] = '{0.25, 0.5, 2.5, 4.9};
    real         reset_at_read [5] = '{0.25, 0.5, 1.4, 1.8, 3.0};
    logic [15:0] value;
    logic [3:0]  word;
    integer      kind;
    real         setup_at;

    initial begin
        RST_N = 1'b0;
        {CE, WE, A, D} = '0;
        q_expected = '0;
        for (int i = 0; i < 16; i++)
            either[i] = 1'b0;

        // power-up reset
        @(negedge CLK);
        drive(1'b1, 1'b1, 4'd3, 16'h1234, 0.0);
        @(negedge CLK);
        check_q("in the power-up reset");
        #(2.0);
        RST_N = 1'b1;
        @(negedge CLK);
        for (int i = 0; i < 16; i++)
            write(i, $random(seed));
        read_all();

        // back-to-back writes and reads of one word
        write(4'd9, 16'h5a5a);
        write(4'd9, 16'ha5a5);
        read(4'd9);
        read(4'd9);
        write(4'd9, 16'h0ff0);
        write(4'd9, 16'hf00f);
        read(4'd9);
        write(4'd9, 16'h0000);
        read(4'd9);
        read(4'd9);

        // write then read of one word with the other value in Q beforehand
        write(4'd6, 16'hffff);
        read(4'd6);
        write(4'd6, 16'h0000);
        read(4'd6);
        write(4'd2, 16'h3c3c);
        read(4'd2);
        write(4'd13, 16'hc3c3);
        read(4'd13);
        write(4'd13, 16'h3c3c);
        read(4'd2);
        read(4'd13);

        // inputs changing exactly at CLK fall: address, data and WE move every cycle
        for (int i = 0; i < 16; i++) begin
            cycle(1'b1, 1'b1, i, ~(16'h0101 * i), 0.0);
            cycle(1'b1, 1'b0, i ^ 4'hf, $random(seed), 0.0);
            cycle(1'b1, 1'b1, i ^ 4'h5, 16'h0101 * i, 0.0);
            cycle(1'b1, 1'b0, i, 16'hffff, 0.0);
        end
        read_all();

        // CE low cycles: neither a write nor a read, whatever WE, A and D say
        write(4'd4, 16'hbeef);
        read(4'd11);
        cycle(1'b0, 1'b1, 4'd4, 16'h0000, 0.0);
        cycle(1'b0, 1'b0, 4'd4, 16'h1111, 0.0);
        cycle(1'b0, 1'b1, 4'd4, 16'hffff, 2.0, 1'b1);
        read(4'd4);
        cycle(1'b0, 1'b0, 4'd11, 16'h2222, 0.0);
        read(4'd11);

        // reset in the middle of a write: before the word line, with it up, at its end
        foreach (reset_at_write[k]) begin
            write(4'd0, 16'h0000);
            write(4'd10, 16'h0f0f);
            read(4'd0);
            reset_during(1'b1, 4'd10, 16'hf0f0, reset_at_write[k], k % 2);
            read_all();
            write(4'd10, 16'h6666);
            read(4'd10);
            write(4'd0, 16'hffff);
            write(4'd10, 16'h1111);
            read(4'd10);
            reset_during(1'b1, 4'd10, 16'h0000, reset_at_write[k], (k + 1) % 2);
            read_all();
        end

        // reset in the middle of a read: before and after sense enable, after read done
        foreach (reset_at_read[k]) begin
            write(4'd7, 16'h7777);
            write(4'd0, 16'h0000);
            read(4'd0);
            reset_during(1'b0, 4'd7, 16'h8888, reset_at_read[k], k % 2);
            read_all();
            write(4'd7, 16'h1f1f);
            read(4'd7);
        end

        // fixed-seed random accesses with inputs changing anywhere in the CLK-low half
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            kind = random_below(20);
            word = $random(seed);
            value = $random(seed);
            case (random_below(4))
                0: setup_at = 0.0;
                1: setup_at = 0.05 * random_below(17);
                default: setup_at = 0.01 * random_below(401);
            endcase
            if (kind < 2)
                cycle(1'b0, random_below(2), word, value, setup_at, random_below(2));
            else
                cycle(1'b1, kind < 10, word, value, setup_at, random_below(2));
        end
        read_all();

        failures += dut.slips;
        $display("cycles %0d, reads checked %0d, slips %0d", cycles, reads, dut.slips);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
