// Checks word building and the FIFO crossing of lyspod_deser for both first-edge orders and many latencies.
`timescale 1ps / 1fs
module tb_lyspod_deser;

    localparam int WORDS = 5;
    localparam int EDGES = 16 * WORDS + 48;

    logic        clk_word = 1'b0;
    logic        clk_fast = 1'b1;
    logic        rst_n;
    logic        arm_n;
    logic        rx_clk = 1'b0;
    logic        rx_clkb = 1'b1;
    logic        rx_q_even = 1'b0;
    logic        rx_q_odd = 1'b0;
    logic [5:0]  latency = '0;
    logic        word_next, even_first;
    logic [16:0] pairs;
    logic [15:0] read_data, third;
    logic        read_valid;
    logic        decisions [EDGES];
    logic        first_is_clk;
    int          received;
    int          failures = 0;
    int          bursts = 0;

    always #1000 clk_word = ~clk_word;
    always #500 clk_fast = ~clk_fast;

    logic [9:0]  frame;

    lyspod_frame framer (.latency, .plan(frame));

    lyspod_deser deser (
        .rx_clk, .rx_clkb, .rx_q_even, .rx_q_odd, .arm_n, .frame, .word_next, .pairs,
        .even_first
    );

    lyspod_fifo #(.WIDTH(16)) fifo (
        .write_clk(rx_clk), .write_rst_n(arm_n), .write_next(word_next), .write_data(pairs),
        .write_low(!even_first),
        .sync_clk(clk_fast), .read_clk(clk_word), .read_clear(!arm_n || !rst_n), .read(1'b1),
        .read_data, .read_valid, .third
    );

    // CHECK
    // The deserialiser goes on building words while the strobe runs; the first WORDS are checked.
    always @(posedge clk_word) begin
        if (read_valid && received < WORDS) begin
            logic [15:0] expected;
            logic        expected_even;
            for (int i = 0; i < 16; i++) expected[i] = decisions[int'(latency) + 16 * received + i];
            // decision 0 comes from the even sampler when rx_clk fires first
            expected_even = first_is_clk ^ latency[0];
            if (read_data !== expected || even_first !== expected_even
                || (received == 2 && third !== expected)) begin
                $display("FAIL: first %s latency %0d word %0d: %h even %b, expected %h even %b",
                         first_is_clk ? "clk" : "clkb", latency, received, read_data, even_first,
                         expected, expected_even);
                failures++;
            end
            received++;
        end
    end

    // ONE BURST
    // The strobe stands still, the re-arm is released, then EDGES alternating edges run at 4 GHz.
    task automatic burst(input logic clk_first, input int drop);
        first_is_clk = clk_first;
        latency = 6'(drop);
        for (int i = 0; i < EDGES; i++) decisions[i] = 1'($urandom % 2);
        rx_clk = !clk_first;
        rx_clkb = clk_first;
        received = 0;
        @(posedge clk_word);
        arm_n = 1'b1;
        #(700.0 + 37.0 * bursts);
        for (int i = 0; i < EDGES; i++) begin
            rx_clk = ~rx_clk;
            rx_clkb = ~rx_clkb;
            if (rx_clk) rx_q_even <= #(40.0) decisions[i];
            else        rx_q_odd  <= #(40.0) decisions[i];
            #(125.0);
        end
        repeat (8) @(posedge clk_word);
        if (received != WORDS) begin
            $display("FAIL: first %s latency %0d: %0d words", clk_first ? "clk" : "clkb", drop, received);
            failures++;
        end
        arm_n = 1'b0;
        repeat (2) @(posedge clk_word);
        bursts++;
    endtask

    // Reset starts unknown and falls, so every asynchronous reset sees an edge.
    initial begin
        #1;
        rst_n = 1'b0;
        arm_n = 1'b0;
        repeat (2) @(posedge clk_word);
        rst_n = 1'b1;
        for (int drop = 0; drop < 24; drop++) begin
            burst(1'b1, drop);
            burst(1'b0, drop);
        end
        $display("bursts = %0d", bursts);
        $display("failures = %0d", failures);
        $display("result = %s", failures == 0 ? "pass" : "fail");
        $finish;
    end

endmodule
