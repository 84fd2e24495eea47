// Runs the whole calibration, training, PRBS and idle exit of lyspod_logic against the stand-in slice.
`timescale 1ps / 1fs
module tb_lyspod_logic;

    localparam int DQ = 8;

    // REGISTERS
    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, ZQ = 8'h02, GATE = 8'h03, LATENCY = 8'h04,
                           BURST = 8'h05, DWELL = 8'h09, CAL_BURSTS = 8'h0b, VREF_GRID = 8'h0c,
                           TRIM_RAIL = 8'h0d, EXIT_ERRORS = 8'h0e, BITS_LOW = 8'h0f, ERRORS = 8'h18,
                           CODES = 8'h20, WINDOWS = 8'h40;
    localparam int BUSY = 0, ZQ_FAIL = 1, TRAIN_FAIL = 2, RX_LOST = 3, RAIL = 4, ASLEEP = 5, AWAKE = 6,
                   TIMED_OUT = 10;
    localparam logic [15:0] RUN = 16'h0500;  // latency_auto and prbs_on
    localparam int SEQUENCE_IDLE = 0, SEQUENCE_ZQ = 1, SEQUENCE_OFFSET = 2, SEQUENCE_GATE = 3, SEQUENCE_READ = 4;

    logic              ui_clk = 1'b0;
    logic [3:0]        ui_slot = '0;
    logic              clk_word;
    logic              clk_fast;
    logic              rst_n;
    logic [7:0]        reg_addr = '0;
    logic              reg_write = 1'b0;
    logic [15:0]       reg_wdata = '0;
    logic [15:0]       reg_rdata;
    logic [DQ*16-1:0]  tx_word;
    logic              tx_burst, burst_next;
    logic [15:0]       gate_word;
    logic              rx_en, odt_en, cal;
    logic [DQ*7-1:0]   vref_code, trim_even, trim_odd;
    logic [DQ*8-1:0]   dly_code;
    logic [5:0]        zqpd, zqpu, zq_code;
    logic              zq_active, zq_phase, zq_swap, zq_clk, zq_q;
    logic [DQ-1:0]     rx_clk, rx_clkb, rx_q_even, rx_q_odd;

    string             name;
    int                failures = 0;
    int                zq_expected_pu = 41;
    int                zq_expected_pd = 37;
    int                gate_expected = 2;

    // CLOCKS
    always #62.5 ui_clk = ~ui_clk;
    always @(negedge ui_clk) ui_slot <= ui_slot + 1'b1;
    assign clk_word = !ui_slot[3];
    assign clk_fast = !ui_slot[2];

    lyspod_logic #(.DQ(DQ)) dut (.*);

    lyspod_standin #(.DQ(DQ)) slice (
        .ui_clk, .ui_slot, .tx_word, .burst_next, .burst_words(dut.burst_words), .gate_word,
        .rx_en, .odt_en, .cal, .vref_code, .dly_code, .trim_even, .trim_odd, .zqpu,
        .zq_active, .zq_phase, .zq_code, .zq_swap, .zq_clk, .zq_q,
        .rx_clk, .rx_clkb, .rx_q_even, .rx_q_odd
    );

    // IDLE ENTRY WATCH
    int      request_state = -1;      // sequencer state when idle_request rose
    bit      slept_running = 0;       // asleep while the sequencer ran a step
    bit      ran_requested = 0;       // a step ran while idle was requested
    realtime sequence_started = 0;    // last start of the whole sequence
    realtime woke_at = 0;             // last end of a wake-up from idle

    always @(posedge dut.idle_request) request_state = dut.sequence_control.state;

    always @(posedge clk_word) if (rst_n) begin
        if (dut.asleep && dut.sequence_control.state != SEQUENCE_IDLE) slept_running = 1;
        if (dut.idle_request && dut.sequence_control.state != SEQUENCE_IDLE) ran_requested = 1;
        if (dut.start_zq) sequence_started = $realtime;
        if (dut.woke) woke_at = $realtime;
    end

    // REGISTER PORT
    task automatic write(input logic [7:0] address, input logic [15:0] data);
        @(negedge clk_word);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_word);
        reg_write = 1'b0;
    endtask

    task automatic read(input logic [7:0] address, output logic [15:0] data);
        @(negedge clk_word);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic wait_status(input int bit_index, input logic level, input int limit_us);
        logic [15:0] status;
        for (int i = 0; i < limit_us * 500; i++) begin
            read(STATUS, status);
            if (status[bit_index] == level) return;
        end
        $display("FAIL: status bit %0d did not reach %0d in %0d us", bit_index, level, limit_us);
        failures++;
    endtask

    task automatic expect_equal(input string what, input int value, input int expected);
        if (value != expected) begin
            $display("FAIL: %s = %0d, expected %0d", what, value, expected);
            failures++;
        end
    endtask

    task automatic expect_near(input string what, input real value, input real expected, input real tolerance);
        if (value > expected + tolerance || value < expected - tolerance) begin
            $display("FAIL: %s = %0.2f, expected %0.2f +- %0.2f", what, value, expected, tolerance);
            failures++;
        end
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $display("result = %s", failures == 0 ? "pass" : "fail");
        $finish;
    endtask

    // IDLE ENTRY AROUND TRAINING
    function automatic int idle_step(input string case_name);
        if (case_name == "idle_in_zq") return SEQUENCE_ZQ;
        if (case_name == "idle_in_offset") return SEQUENCE_OFFSET;
        if (case_name == "idle_in_gate") return SEQUENCE_GATE;
        if (case_name == "idle_in_read") return SEQUENCE_READ;
        return SEQUENCE_IDLE;
    endfunction

    function automatic bit idle_case(input string case_name);
        return idle_step(case_name) != SEQUENCE_IDLE || case_name == "idle_with_request"
            || case_name == "request_asleep";
    endfunction

    task automatic expect_trained();
        logic [15:0] status, value;
        read(STATUS, status);
        $display("status = %h", status);
        expect_equal("busy", status[BUSY], 0);
        expect_equal("timed_out", status[TIMED_OUT], 0);
        expect_equal("train_fail", status[TRAIN_FAIL], 0);
        expect_equal("zq_fail", status[ZQ_FAIL], 0);
        read(ZQ, value);
        expect_equal("zqpu", value[13:8], zq_expected_pu);
        expect_equal("zqpd", value[5:0], zq_expected_pd);
        read(GATE, value);
        expect_equal("gate_open", value, gate_expected);
    endtask

    // The whole sequence is started, and idle is requested once the sequencer is in the step. The sequence
    // must run to its end before the slice sleeps, and the first word after the exit must be clean.
    task automatic idle_in_step(input int step);
        logic [15:0] value;
        write(CONTROL, 16'h0410);
        wait (dut.sequence_control.state == step);
        write(CONTROL, 16'h0600);
        wait_status(ASLEEP, 1'b1, 600);
        $display("asleep_at_us = %0.1f", $realtime / 1e6);
        expect_equal("sequencer state at the idle request", request_state, step);
        expect_equal("asleep while a step ran", slept_running, 0);
        expect_trained();

        repeat (100) @(posedge clk_word);
        write(CONTROL, 16'h0020 | RUN);
        wait_status(AWAKE, 1'b1, 2);
        repeat (100) @(posedge clk_word);
        read(EXIT_ERRORS, value);
        $display("exit_errors = %0d", value);
        expect_equal("exit_errors", value, 0);
        read(BITS_LOW, value);
        if (value == 0) begin
            $display("FAIL: no bits compared after idle");
            failures++;
        end
    endtask

    // The whole sequence is requested with idle, in one write or while asleep. It must wait for the exit,
    // then run and finish.
    task automatic request_over_idle(input bit one_write);
        logic [15:0] status;
        if (!one_write) begin
            write(CONTROL, 16'h0600);
            wait_status(ASLEEP, 1'b1, 2);
        end
        write(CONTROL, 16'h0610);
        wait_status(ASLEEP, 1'b1, 2);
        repeat (500) @(posedge clk_word);
        read(STATUS, status);
        $display("status asleep = %h", status);
        expect_equal("asleep", status[ASLEEP], 1);
        expect_equal("request pending while asleep", status[BUSY], 1);

        write(CONTROL, 16'h0400);
        wait_status(AWAKE, 1'b1, 2);
        wait_status(BUSY, 1'b0, 600);
        $display("trained_at_us = %0.1f", $realtime / 1e6);
        expect_equal("a step ran while idle was requested", ran_requested, 0);
        expect_equal("sequence started after the exit", sequence_started > woke_at && woke_at > 0, 1);
        expect_trained();
    endtask

    // SCENARIO
    initial begin
        logic [15:0] value, status;
        real         edge_error;
        int          bits_before;

        if (!$value$plusargs("case=%s", name)) name = "nominal";
        for (int k = 0; k < DQ; k++) begin
            slice.vref_low[k] = 24 + 2 * k;
            slice.vref_high[k] = 112 - 3 * k;
            slice.offset_even[k] = 20.3 - 5.1 * k;
            slice.offset_odd[k] = -13.6 + 3.7 * k;
        end
        if (name == "stuck") begin
            slice.stuck_dq = 3;
        end else if (name == "clipped") begin
            slice.vref_high[5] = 127;
        end else if (name == "rzq_open") begin
            slice.rzq_open = 1;
        end else if (name == "late_strobe") begin
            // the static preamble reaches the gate four UI later, the sampler clocks do not move
            slice.strobe_delay = 650.0;
            slice.spine = 0.0;
            gate_expected = 6;
        end else if (name != "nominal" && name != "idle_write" && name != "defaults" && !idle_case(name)) begin
            $display("FAIL: unknown case %s", name);
            $display("result = fail");
            $finish;
        end
        $display("case = %s", name);

        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_word);
        rst_n = 1'b1;
        wait_status(AWAKE, 1'b1, 2);

        // shorter training for the bench, except with the reset settings
        if (name != "defaults") begin
            write(BURST, 16'd4);
            write(DWELL, 16'd20);
            write(VREF_GRID, 16'h0200 | 16'd40);
        end

        if (idle_case(name)) begin
            // One burst per offset measurement, because these cases do not check the trims.
            write(CAL_BURSTS, 16'd1);
            if (idle_step(name) != SEQUENCE_IDLE) idle_in_step(idle_step(name));
            else request_over_idle(name == "idle_with_request");
            $display("idle_assertion_failures = %0d", dut.idle_checks.violations);
            expect_equal("idle assertion tripped", dut.idle_checks.violations, 0);
            finish();
        end

        write(CONTROL, 16'h0410);
        wait_status(BUSY, 1'b0, 400);
        $display("trained_at_us = %0.1f", $realtime / 1e6);

        // CODES
        read(STATUS, status);
        read(ZQ, value);
        $display("zqpu = %0d", value[13:8]);
        $display("zqpd = %0d", value[5:0]);
        if (name == "rzq_open") begin
            expect_equal("zq_fail", status[ZQ_FAIL], 1);
            expect_equal("zqpu", value[13:8], 40);
            expect_equal("zqpd", value[5:0], 40);
        end else begin
            expect_equal("zq_fail", status[ZQ_FAIL], 0);
            expect_equal("zqpu", value[13:8], zq_expected_pu);
            expect_equal("zqpd", value[5:0], zq_expected_pd);
        end
        read(GATE, value);
        $display("gate_open = %0d", value);
        expect_equal("gate_open", value, gate_expected);
        read(LATENCY, value);
        $display("rx_latency = %0d", value);

        read(TRIM_RAIL, value);
        expect_equal("trim_rail", value, name == "stuck" ? 16'h00c0 : 0);
        for (int k = 0; k < DQ; k++) begin
            logic [15:0] vref, delay, even, odd, window, range;
            read(CODES + 8'(4 * k), vref);
            read(CODES + 8'(4 * k + 1), delay);
            read(CODES + 8'(4 * k + 2), even);
            read(CODES + 8'(4 * k + 3), odd);
            read(WINDOWS + 8'(2 * k), window);
            read(WINDOWS + 8'(2 * k + 1), range);
            $display("dq%0d vref = %0d delay = %0d trim_even = %0d trim_odd = %0d window = %0d..%0d vref_range = %0d..%0d",
                     k, vref, delay, even, odd, window[7:0], window[15:8], range[6:0], range[14:8]);
            if (name == "stuck" && k == 3) begin
                expect_equal("stuck vref", vref, 78);
                expect_equal("stuck delay", delay, 128);
                expect_equal("stuck trim_even", even, 64);
                continue;
            end
            expect_near($sformatf("dq%0d trim_even", k), even, 64.0 + slice.offset_even[k], 1.0);
            expect_near($sformatf("dq%0d trim_odd", k), odd, 64.0 + slice.offset_odd[k], 1.0);
            expect_equal($sformatf("dq%0d vref", k), vref, (slice.vref_low[k] + slice.vref_high[k] + 1) / 2);
            // the sampler edge against the middle of the stable part of the bit, folded into one UI
            edge_error = slice.strobe_delay + slice.spine + slice.skew * k + slice.step * delay
                       - slice.data_delay - slice.blur - 0.5 * (125.0 - slice.blur);
            while (edge_error >= 62.5) edge_error -= 125.0;
            while (edge_error < -62.5) edge_error += 125.0;
            expect_near($sformatf("dq%0d centring error ps", k), edge_error, 0.0, 4.0);
        end
        expect_equal("train_fail", status[TRAIN_FAIL], (name == "stuck" || name == "clipped") ? 1 : 0);

        // PRBS BURSTS
        write(CONTROL, 16'h0020 | RUN);
        repeat (400) @(posedge clk_word);
        read(BITS_LOW, value);
        $display("bits = %0d", value);
        if (value < 16'd600) begin
            $display("FAIL: only %0d bits compared", value);
            failures++;
        end
        for (int k = 0; k < DQ; k++) begin
            read(ERRORS + 8'(k), value);
            if (name == "stuck" && k == 3) begin
                if (value == 0) begin
                    $display("FAIL: stuck DQ shows no errors");
                    failures++;
                end
            end else begin
                expect_equal($sformatf("dq%0d errors", k), value, 0);
            end
        end
        read(STATUS, status);
        expect_equal("rx_lost", status[RX_LOST], name == "stuck" ? 1 : 0);

        // IDLE AND EXIT
        write(CONTROL, 16'h0200 | RUN);
        wait_status(ASLEEP, 1'b1, 2);
        expect_equal("rx_en in idle", rx_en, 0);
        expect_equal("odt_en in idle", odt_en, 0);
        repeat (300) @(posedge clk_word);
        // a port write to a trained code in idle must trip the idle assertion
        if (name == "idle_write") write(CODES, 16'd90);
        repeat (10) @(posedge clk_word);
        $display("idle_assertion_failures = %0d", dut.idle_checks.violations);
        expect_equal("idle assertion tripped", dut.idle_checks.violations > 0, name == "idle_write");
        write(CONTROL, 16'h0020 | RUN);
        wait_status(AWAKE, 1'b1, 2);
        repeat (100) @(posedge clk_word);
        read(EXIT_ERRORS, value);
        $display("exit_errors = %0d", value);
        if (name == "stuck") begin
            if (value == 0) begin
                $display("FAIL: the stuck DQ shows no error after exit");
                failures++;
            end
        end else begin
            expect_equal("exit_errors", value, 0);
        end
        read(BITS_LOW, value);
        if (value == 0) begin
            $display("FAIL: no bits compared after idle");
            failures++;
        end

        finish();
    end

    // GUARD
    initial begin
        #(1000us);
        $display("FAIL: time-out");
        $display("result = fail");
        $finish;
    end

endmodule
