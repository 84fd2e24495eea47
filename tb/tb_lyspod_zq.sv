// Checks the ZQ search of lyspod_zq against a comparator that flips at a given code with an offset.
`timescale 1ps / 1fs
module tb_lyspod_zq;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [15:0] timeout = 16'd2048;
    logic        zq_q = 1'b0;
    logic        zq_active, zq_phase, zq_swap, zq_clk, pullup_apply, done, fail, write;
    logic [5:0]  zq_code, pullup_code, zqpu_new, zqpd_new;
    real         pullup_cross, pulldown_cross, offset;
    int          stuck_high = 0;
    int          failures = 0;
    int          runs = 0;
    real         last_rise = 0.0;
    real         shortest_period = 1.0e9;

    always #1000 clk = ~clk;

    lyspod_zq zq (
        .clk, .rst_n, .start, .settle(8'd6), .timeout,
        .zq_q, .zq_active, .zq_phase, .zq_code, .zq_swap, .zq_clk,
        .pullup_apply, .pullup_code, .done, .fail, .write, .zqpu_new, .zqpd_new
    );

    // COMPARATOR
    // Phase 0 reads 1 when the pull-up is too strong, phase 1 when the pull-down is too weak; the swap
    // turns the offset round and leaves the sense alone.
    always @(posedge zq_clk) begin
        real node;
        if (last_rise > 0.0 && $realtime - last_rise < shortest_period) shortest_period = $realtime - last_rise;
        last_rise = $realtime;
        if (!zq_phase) node = real'(zq_code) - pullup_cross;
        else           node = pulldown_cross - real'(zq_code);
        if (zq_phase && !pullup_apply) begin
            $display("FAIL: the pull-down is searched without the new pull-up");
            failures++;
        end
        node = node + (zq_swap ? -offset : offset);
        zq_q <= #(300.0) stuck_high != 0 || node > 0.0;
    end

    // highest code still on the weak side: at or below the crossing for the pull-up, below it for the
    // pull-down, as the comparator above decides a tie
    function automatic int weak_side(input real level, input logic down_search);
        int code;
        code = down_search ? int'($ceil(level)) - 1 : int'($floor(level));
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    task automatic calibrate(input real up, input real down, input real comparator_offset,
                             input logic expect_fail);
        int expected_pu, expected_pd;
        pullup_cross = up;
        pulldown_cross = down;
        offset = comparator_offset;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        #1;
        runs++;
        expected_pu = (weak_side(up - offset, 1'b0) + weak_side(up + offset, 1'b0) + 1) / 2;
        expected_pd = (weak_side(down + offset, 1'b1) + weak_side(down - offset, 1'b1) + 1) / 2;
        if (fail !== expect_fail) begin
            $display("FAIL: cross %0.2f/%0.2f offset %0.2f: fail = %b", up, down, offset, fail);
            failures++;
        end else if (!expect_fail && (zqpu_new != expected_pu || zqpd_new != expected_pd)) begin
            $display("FAIL: cross %0.2f/%0.2f offset %0.2f: zqpu %0d zqpd %0d, expected %0d %0d",
                     up, down, offset, zqpu_new, zqpd_new, expected_pu, expected_pd);
            failures++;
        end
        if (expect_fail && write) begin
            $display("FAIL: a failed calibration wrote its codes");
            failures++;
        end
        repeat (4) @(posedge clk);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // SEARCHES
        calibrate(41.3, 37.6, 1.45, 1'b0);
        calibrate(41.3, 37.6, -1.45, 1'b0);
        calibrate(20.7, 50.2, 2.6, 1'b0);
        calibrate(55.5, 12.5, 0.3, 1'b0);
        calibrate(30.0, 30.0, 0.0, 1'b0);
        for (int i = 0; i < 12; i++) calibrate(8.3 + 4.1 * i, 54.9 - 3.7 * i, -2.0 + 0.37 * i, 1'b0);

        // FAILURES
        calibrate(70.0, 37.6, 1.4, 1'b1);     // pull-up too weak at every code
        calibrate(41.3, -5.0, 1.4, 1'b1);     // pull-down too strong at every code
        stuck_high = 1;                       // RZQ open
        calibrate(41.3, 37.6, 1.4, 1'b1);
        stuck_high = 0;
        timeout = 16'd100;
        calibrate(41.3, 37.6, 1.4, 1'b1);

        if (shortest_period < 4000.0) begin
            $display("FAIL: zq_clk period %0.0f ps is shorter than 4 ns", shortest_period);
            failures++;
        end
        $display("runs = %0d", runs);
        $display("zq_clk_period_ps = %0.0f", shortest_period);
        $display("failures = %0d", failures);
        $display("result = %s", failures == 0 ? "pass" : "fail");
        $finish;
    end

endmodule
