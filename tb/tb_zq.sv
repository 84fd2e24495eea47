// Runs the logic's ZQ sequencer against the model's replica and comparator at one corner.
`timescale 1ps/1fs
module tb_zq;

    import lyspod_model::*;

    localparam logic [5:0] OLD_CODE = 6'd40;     // register reset value

    logic       clk_word = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       zq_q = 1'b0;
    logic       zq_active, zq_phase, zq_swap, zq_clk;
    logic [5:0] zq_code, pullup_code, zqpu_new, zqpd_new;
    logic       pullup_apply, done, fail, write;
    logic [5:0] zqpu, zqpd;

    slice_params params;
    zq_cmp       comparator;
    zq_replica   replica;
    string       params_path, corner;
    int          words;

    lyspod_zq sequencer (.clk(clk_word), .rst_n, .start, .settle(8'd16), .timeout(16'd2048), .zq_q,
                         .zq_active, .zq_phase, .zq_code, .zq_swap, .zq_clk, .pullup_apply, .pullup_code,
                         .done, .fail, .write, .zqpu_new, .zqpd_new);

    // CLOCK
    always #1000 clk_word = ~clk_word;

    // APPLIED CODES
    always @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            zqpu <= OLD_CODE;
            zqpd <= OLD_CODE;
        end else if (write) begin
            zqpu <= zqpu_new;
            zqpd <= zqpd_new;
        end
    end

    // COMPARATOR
    always @(posedge zq_clk) begin
        bit d;
        d = zq_active && comparator.decide(replica.node(zq_phase, zq_code, pullup_apply ? pullup_code : zqpu, 1.0),
                                           zq_swap, 1.0);
        #200;
        zq_q = d;
    end

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "tb_zq: +params=FILE is required");
        if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb_zq: +corner=NAME is required");
        params = new(params_path, corner, 1);
        comparator = new(params);
        replica = new(params);
        if ($test$plusargs("rzq_open")) replica.rzq_open = 1;

        #1;
        rst_n = 1'b0;
        #4000 rst_n = 1'b1;
        @(posedge clk_word);
        start <= 1'b1;
        @(posedge clk_word);
        start <= 1'b0;
        words = 0;
        while (!done && words < 4096) begin
            @(posedge clk_word);
            words++;
        end
        if (!done) $fatal(1, "tb_zq: the sequencer did not finish in 4096 word clocks");
        repeat (2) @(posedge clk_word);
        #1;
        $display("zqpu = %0d", zqpu);
        $display("zqpd = %0d", zqpd);
        $display("zq_fail = %0d", fail);
        $display("zq_words = %0d", words);
        $finish;
    end

endmodule
