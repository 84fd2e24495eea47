// Closes the logic's loops around the real-number model of the slice; the run is chosen by +mode.
`timescale 1ps/1fs

module tb_slice;

    localparam int DQ = 8;

    // REGISTERS
    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, ZQ = 8'h02, GATE = 8'h03, LATENCY = 8'h04,
                           BURST = 8'h05, T_WAKE = 8'h06, TIMEOUT = 8'h08, VREF_GRID = 8'h0c, TRIM_RAIL = 8'h0d,
                           EXIT_ERRORS = 8'h0e, BITS_LOW = 8'h0f, BITS_HIGH = 8'h10, OFFSETS = 8'h11, ERRORS = 8'h18,
                           CODES = 8'h20, WINDOWS = 8'h40;
    localparam int ZQ_START = 0, OFFSET_START = 1, GATE_START = 2, READ_START = 3, SEQUENCE_START = 4,
                   CLEAR = 5, PRBS_ON = 8, IDLE_REQUEST = 9, LATENCY_AUTO = 10;
    localparam int BUSY = 0, ZQ_FAIL = 1, TRAIN_FAIL = 2, RX_LOST = 3, RAIL = 4, ASLEEP = 5, AWAKE = 6,
                   GATE_FAIL = 8, READ_FAIL = 9, TIMED_OUT = 10;

    logic              clk_word;
    logic              clk_fast;
    logic              rst_n;
    logic [7:0]        reg_addr;
    logic              reg_write;
    logic [15:0]       reg_wdata;
    logic [15:0]       reg_rdata;
    logic [DQ*16-1:0]  tx_word;
    logic              tx_burst;
    logic              burst_next;
    logic [15:0]       gate_word;
    logic              rx_en;
    logic              odt_en;
    logic              cal;
    logic [DQ*7-1:0]   vref_code;
    logic [DQ*8-1:0]   dly_code;
    logic [DQ*7-1:0]   trim_even;
    logic [DQ*7-1:0]   trim_odd;
    logic [5:0]        zqpd;
    logic [5:0]        zqpu;
    logic              zq_active;
    logic              zq_phase;
    logic [5:0]        zq_code;
    logic              zq_swap;
    logic              zq_clk;
    logic              zq_q;
    logic [DQ-1:0]     rx_clk;
    logic [DQ-1:0]     rx_clkb;
    logic [DQ-1:0]     rx_q_even;
    logic [DQ-1:0]     rx_q_odd;

    string             mode;
    string             case_name;
    logic [15:0]       control;              // persistent bits of the control register
    int                failures;
    real               took_first;

    // WORD CLOCK
    // The 1 GHz clock rises with every word clock edge and once between them.
    initial clk_word = 1'b0;
    initial clk_fast = 1'b1;
    always #1000 clk_word = ~clk_word;
    always #500 clk_fast = ~clk_fast;

    lyspod_logic #(.DQ(DQ)) u_logic (.*);
    slice_model #(.DQ(DQ)) u_model (.*);

    // TRAINING TRACE
    // With +trace=FILE every change of the codes on the logic's outputs is written as one line:
    // time in us, then zqpd, zqpu, and vref, delay, trim_even and trim_odd of each DQ.
    integer trace_file = 0;
    string  trace_name;

    initial if ($value$plusargs("trace=%s", trace_name)) begin
        trace_file = $fopen(trace_name, "w");
        if (trace_file == 0) $fatal(1, "tb_slice: cannot write %s", trace_name);
        $fwrite(trace_file, "time_us zqpd zqpu");
        for (int k = 0; k < DQ; k++)
            $fwrite(trace_file, " vref%0d delay%0d trim_even%0d trim_odd%0d", k, k, k, k);
        $fwrite(trace_file, "\n");
    end

    final if (trace_file != 0) $fclose(trace_file);

    always @(zqpd, zqpu, vref_code, dly_code, trim_even, trim_odd) if (trace_file != 0) begin
        $fwrite(trace_file, "%.4f %0d %0d", $realtime / 1e6, zqpd, zqpu);
        for (int k = 0; k < DQ; k++)
            $fwrite(trace_file, " %0d %0d %0d %0d", vref_code[7*k +: 7], dly_code[8*k +: 8],
                    trim_even[7*k +: 7], trim_odd[7*k +: 7]);
        $fwrite(trace_file, "\n");
    end

    // CODES
    typedef struct {
        logic [15:0] zq;
        logic [15:0] gate;
        logic [15:0] latency;
        logic [15:0] offsets;              // DQ k's latency offset at [2k +: 2]
        logic [15:0] vref [DQ];
        logic [15:0] delay [DQ];
        logic [15:0] even [DQ];
        logic [15:0] odd [DQ];
    } codes_t;

    // REGISTER AGENT
    // Every register access, status wait and code read runs in this one process, so the bus
    // protocol is compiled once rather than at each of the many places that use it.
    typedef enum {ACCESS, WAIT_STATUS, READ_CODES} operation_t;

    event        operation_request;
    event        operation_done;
    operation_t  operation;
    logic [7:0]  operation_address;
    logic [15:0] operation_data;
    logic        operation_write;
    int          operation_bit;
    logic        operation_value;
    real         operation_deadline;
    bit          operation_ok;
    codes_t      operation_codes;

    task automatic bus(input logic [7:0] address, input logic write, inout logic [15:0] data);
        @(negedge clk_word);
        reg_addr = address;
        reg_wdata = data;
        reg_write = write;
        @(negedge clk_word);
        reg_write = 1'b0;
        data = reg_rdata;
    endtask

    always begin
        logic [15:0] value;
        @(operation_request);
        case (operation)
            ACCESS: bus(operation_address, operation_write, operation_data);
            WAIT_STATUS: begin
                operation_ok = 0;
                forever begin
                    value = '0;
                    bus(STATUS, 1'b0, value);
                    if (value[operation_bit] == operation_value) begin
                        operation_ok = 1;
                        break;
                    end
                    if ($realtime > operation_deadline) break;
                    repeat (16) @(posedge clk_word);
                end
            end
            default: begin
                value = '0;
                bus(OFFSETS, 1'b0, value);
                operation_codes.offsets = value;
                for (int i = 0; i < 4 * DQ + 3; i++) begin
                    value = '0;
                    bus(i < 3 ? ZQ + 8'(i) : CODES + 8'(i - 3), 1'b0, value);
                    case (i < 3 ? i : 3 + (i - 3) % 4)
                        0: operation_codes.zq = value;
                        1: operation_codes.gate = value;
                        2: operation_codes.latency = value;
                        3: operation_codes.vref[(i - 3) / 4] = value;
                        4: operation_codes.delay[(i - 3) / 4] = value;
                        5: operation_codes.even[(i - 3) / 4] = value;
                        default: operation_codes.odd[(i - 3) / 4] = value;
                    endcase
                end
            end
        endcase
        ->operation_done;
    end

    task automatic run_operation(input operation_t kind);
        operation = kind;
        ->operation_request;
        @(operation_done);
    endtask

    task automatic write_register(input logic [7:0] address, input logic [15:0] data);
        operation_address = address;
        operation_write = 1'b1;
        operation_data = data;
        run_operation(ACCESS);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [15:0] data);
        operation_address = address;
        operation_write = 1'b0;
        operation_data = '0;
        run_operation(ACCESS);
        data = operation_data;
    endtask

    task automatic command(input int bit_index);
        write_register(CONTROL, control | (16'd1 << bit_index));
    endtask

    task automatic set_control(input int bit_index, input logic value);
        control[bit_index] = value;
        write_register(CONTROL, control);
    endtask

    // Waits for a status bit, at most limit_us of simulated time.
    task automatic wait_status(input int bit_index, input logic value, input real limit_us, output bit ok);
        operation_bit = bit_index;
        operation_value = value;
        operation_deadline = $realtime + limit_us * 1e6;
        run_operation(WAIT_STATUS);
        ok = operation_ok;
    endtask

    task automatic read_bits(output longint bits);
        logic [15:0] low;
        logic [15:0] high;
        read_register(BITS_LOW, low);
        read_register(BITS_HIGH, high);
        bits = {high, low};
    endtask

    task automatic read_errors(output longint errors);
        logic [15:0] value;
        errors = 0;
        for (int k = 0; k < DQ; k++) begin
            read_register(ERRORS + 8'(k), value);
            errors += value;
        end
    endtask

    task automatic read_codes(output codes_t codes);
        run_operation(READ_CODES);
        codes = operation_codes;
    endtask

    function automatic bit same_codes(codes_t a, codes_t b);
        bit same;
        same = a.zq == b.zq && a.gate == b.gate && a.latency == b.latency && a.offsets == b.offsets;
        for (int k = 0; k < DQ; k++)
            same &= a.vref[k] == b.vref[k] && a.delay[k] == b.delay[k] && a.even[k] == b.even[k]
                    && a.odd[k] == b.odd[k];
        return same;
    endfunction

    function automatic int latency_of(codes_t codes, int k);
        return int'(codes.latency[5:0]) + int'(codes.offsets[2*k +: 2]);
    endfunction

    task automatic print_codes(input codes_t codes);
        $display("zqpd = %0d", codes.zq[5:0]);
        $display("zqpu = %0d", codes.zq[13:8]);
        $display("gate_open = %0d", codes.gate[5:0]);
        $display("rx_latency = %0d", codes.latency[5:0]);
        for (int k = 0; k < DQ; k++) begin
            $display("latency_dq%0d = %0d", k, latency_of(codes, k));
            $display("vref_dq%0d = %0d", k, codes.vref[k][6:0]);
            $display("delay_dq%0d = %0d", k, codes.delay[k][7:0]);
            $display("trim_even_dq%0d = %0d", k, codes.even[k][6:0]);
            $display("trim_odd_dq%0d = %0d", k, codes.odd[k][6:0]);
        end
    endtask

    task automatic print_status();
        logic [15:0] status;
        logic [15:0] rail;
        read_register(STATUS, status);
        read_register(TRIM_RAIL, rail);
        $display("zq_fail = %0d", status[ZQ_FAIL]);
        $display("train_fail = %0d", status[TRAIN_FAIL]);
        $display("gate_fail = %0d", status[GATE_FAIL]);
        $display("read_fail = %0d", status[READ_FAIL]);
        $display("timed_out = %0d", status[TIMED_OUT]);
        $display("rx_lost = %0d", status[RX_LOST]);
        $display("trim_rail = %0d", rail);
    endtask

    // CHECKS
    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("check failed: %s", what);
        end
    endfunction

    // SEQUENCES
    task automatic start_up();
        bit ok;
        rst_n = 1'b0;
        reg_addr = '0;
        reg_write = 1'b0;
        reg_wdata = '0;
        control = 16'h0400;
        repeat (4) @(posedge clk_word);
        rst_n = 1'b1;
        wait_status(AWAKE, 1'b1, 5.0, ok);
        if (!ok) $fatal(1, "tb_slice: the logic never came awake after reset");
    endtask

    // Runs one calibration or the whole sequence and returns its time in us.
    task automatic calibrate(input int start_bit, input real limit_us, output real took_us, output bit ok);
        real started;
        started = $realtime;
        command(start_bit);
        repeat (4) @(posedge clk_word);
        wait_status(BUSY, 1'b0, limit_us, ok);
        took_us = ($realtime - started) / 1e6;
    endtask

    task automatic run_bursts(input longint bits_wanted, input real limit_us, output bit ok);
        longint bits_start;
        longint bits_now;
        real    deadline;
        read_bits(bits_start);
        set_control(PRBS_ON, 1'b1);
        deadline = $realtime + limit_us * 1e6;
        ok = 0;
        forever begin
            repeat (64) @(posedge clk_word);
            read_bits(bits_now);
            if (bits_now - bits_start >= bits_wanted) begin
                ok = 1;
                break;
            end
            if ($realtime > deadline) break;
        end
        set_control(PRBS_ON, 1'b0);
    endtask

    // Idle entry and exit with every code kept; returns the errors of the first word after exit.
    task automatic idle_cycle(input real hold_us, input real temp_offset, input real vdd_offset,
                              output int exit_errors, output bit codes_kept, output bit ok);
        codes_t      earlier;
        codes_t      later;
        bit          step_ok;
        ok = 0;
        read_codes(earlier);
        set_control(PRBS_ON, 1'b1);
        set_control(IDLE_REQUEST, 1'b1);
        wait_status(ASLEEP, 1'b1, 5.0, step_ok);
        if (!step_ok) return;
        u_model.set_drift(temp_offset, vdd_offset);
        #(hold_us * 1e6);
        leave_idle(exit_errors, step_ok);
        if (!step_ok) return;
        read_codes(later);
        codes_kept = same_codes(earlier, later);
        ok = 1;
    endtask

    // Idle exit with PRBS bursts on; returns the errors of the first word after exit.
    task automatic leave_idle(output int exit_errors, output bit ok);
        logic [15:0] value;
        longint      bits_start;
        longint      bits_now;
        bit          step_ok;
        real         deadline;
        ok = 0;
        set_control(IDLE_REQUEST, 1'b0);
        wait_status(AWAKE, 1'b1, 5.0, step_ok);
        if (!step_ok) return;

        // the first burst after exit carries the word that is compared
        read_bits(bits_start);
        deadline = $realtime + 5e6;
        forever begin
            repeat (32) @(posedge clk_word);
            read_bits(bits_now);
            if (bits_now > bits_start || $realtime > deadline) break;
        end
        set_control(PRBS_ON, 1'b0);
        if (bits_now == bits_start) return;
        read_register(EXIT_ERRORS, value);
        exit_errors = value[7:0];
        ok = 1;
    endtask

    // MODES
    initial begin
        bit ok;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_slice: +mode=zq|train|margin|model|wave|speed|scan|offset|case is required");
        if (mode == "wave") begin
            run_wave();
            $finish;
        end

        failures = 0;
        start_up();
        case (mode)
            "zq": run_zq_mode();
            "train": run_train_mode();
            "model": run_model_mode();
            "margin": run_margin_mode();
            "speed": run_speed_mode();
            "scan": run_scan_mode();
            "offset": run_offset_mode();
`ifdef LOGIC_CASES
            "case": run_case();
`endif
            default: $fatal(1, "tb_slice: unknown mode %s", mode);
        endcase
        $finish;
    end

    task automatic run_wave();
        string victim;
        string neighbour_a;
        string neighbour_b;
        string file;
        real   launch_victim;
        real   launch_a;
        real   launch_b;
        real   stop;
        int    zq_down;
        int    zq_up;
        int    code;
        wait (u_model.ready);
        if (!$value$plusargs("wave_file=%s", file)) $fatal(1, "tb_slice: +wave_file= is required");
        if (!$value$plusargs("victim=%s", victim)) $fatal(1, "tb_slice: +victim= is required");
        if (!$value$plusargs("neighbour_a=%s", neighbour_a)) neighbour_a = "1";
        if (!$value$plusargs("neighbour_b=%s", neighbour_b)) neighbour_b = "1";
        if (!$value$plusargs("launch_victim_ps=%f", launch_victim)) $fatal(1, "tb_slice: +launch_victim_ps= is required");
        if (!$value$plusargs("launch_a_ps=%f", launch_a)) launch_a = launch_victim;
        if (!$value$plusargs("launch_b_ps=%f", launch_b)) launch_b = launch_victim;
        if (!$value$plusargs("stop_ps=%f", stop)) $fatal(1, "tb_slice: +stop_ps= is required");
        if (!$value$plusargs("zqpd=%d", zq_down)) zq_down = 40;
        if (!$value$plusargs("zqpu=%d", zq_up)) zq_up = 40;
        if (!$value$plusargs("vref=%d", code)) $fatal(1, "tb_slice: +vref= is required");
        u_model.render_wave(file, victim, neighbour_a, neighbour_b, launch_victim * 1e-12, launch_a * 1e-12,
                            launch_b * 1e-12, zq_down, zq_up, code, stop * 1e-12);
        $display("wave_points = %0d", int'(stop) + 1);
    endtask

    task automatic run_zq_mode();
        real         took;
        bit          ok;
        logic [15:0] status;
        logic [15:0] codes;
        calibrate(ZQ_START, 50.0, took, ok);
        if (!ok) $fatal(1, "tb_slice: ZQ calibration did not finish");
        read_register(STATUS, status);
        read_register(ZQ, codes);
        $display("zqpd = %0d", codes[5:0]);
        $display("zqpu = %0d", codes[13:8]);
        $display("zq_fail = %0d", status[ZQ_FAIL]);
        $display("driver_ohm = %.2f", u_model.driver_ohm(codes[5:0]));
        $display("odt_ohm = %.2f", u_model.odt_ohm(codes[13:8]));
        $display("zq_time_us = %.3f", took);
    endtask

    // four-word bursts and a coarse Vref grid of codes 70 and 78, for cases that need a training only
    task automatic quick_settings();
        if ($test$plusargs("quick_training")) begin
            write_register(BURST, 16'd4);
            write_register(VREF_GRID, 16'h8246);
        end
    endtask

    task automatic train(output real took, output bit ok);
        real limit;
        if (!$value$plusargs("train_limit_us=%f", limit)) limit = 2000.0;
        quick_settings();
        calibrate(SEQUENCE_START, limit, took, ok);
        if (!ok) $display("tb_slice: training did not finish within %.0f us", limit);
    endtask

    // The other modes that train start with this one, so every log holds the codes and status.
    task automatic run_train_mode();
        real    took;
        bit     ok;
        codes_t codes;
        train(took, ok);
        if (!ok) $fatal(1, "tb_slice: training did not finish");
        read_codes(codes);
        print_codes(codes);
        print_status();
        $display("train_time_us = %.3f", took);
    endtask

    task automatic run_margin_mode();
        bit     ok;
        longint bits_start;
        longint bits_end;
        longint errors;
        int     worst_dq;
        bit     worst_odd;
        int     compared;
        real    height;
        real    margin;
        int     bursts;

        run_train_mode();

        // PRBS on every DQ, with the sampling margin taken over the first stretch
        if (!$value$plusargs("prbs_bits=%d", bursts)) bursts = 4096;
        command(CLEAR);
        read_bits(bits_start);
        u_model.margin_start();
        run_bursts(bursts, 200.0, ok);
        if (!ok) $fatal(1, "tb_slice: PRBS bursts did not run");
        read_bits(bits_end);
        read_errors(errors);
        margin = u_model.margin_report(worst_dq, worst_odd, compared, height);
        $display("prbs_bits = %0d", bits_end - bits_start);
        $display("prbs_errors = %0d", errors);
        $display("margin_ui = %.4f", margin);
        for (int k = 0; k < DQ; k++)
            $display("margin_dq%0d_ui = %.4f", k, u_model.margin_of[k][0] < u_model.margin_of[k][1]
                                                    ? u_model.margin_of[k][0] : u_model.margin_of[k][1]);
        $display("margin_dq = %0d", worst_dq);
        for (int k = 0; k < DQ; k++) begin
            logic [15:0] window;
            read_register(WINDOWS + 8'(2 * k), window);
            $display("window_dq%0d_codes = %0d", k, window == '0 ? 0 : int'(window[15:8]) - int'(window[7:0]) + 1);
        end
        $display("margin_sampler_odd = %0d", worst_odd);
        $display("margin_bits_least = %0d", compared);
        $display("eye_height_pad_mv = %.2f", height * 1e3);
        $display("capture_slack_ps = %.2f", u_model.capture_slack * 1e12);
    endtask

    // The model mode adds three idle exits to the margin mode, with and without drift.
    task automatic run_model_mode();
        bit     ok;
        int     exit_errors;
        int     exit_worst;
        bit     kept;
        real    temp_drift;
        real    vdd_drift;
        int     bursts;
        real    margin;
        real    drift_margin;
        int     worst_dq;
        bit     worst_odd;
        int     compared;
        real    height;

        run_margin_mode();

        // idle and back, then with temperature and supply moved across idle in both directions;
        // +no_drift stops after the first exit, for a parameter file without the drift table
        if (!$value$plusargs("drift_temp=%f", temp_drift)) temp_drift = 20.0;
        if (!$value$plusargs("drift_vdd_mv=%f", vdd_drift)) vdd_drift = 10.0;
        exit_worst = 0;
        for (int cycle = 0; cycle < ($test$plusargs("no_drift") ? 1 : 3); cycle++) begin
            real sign;
            sign = cycle == 0 ? 0.0 : (cycle == 1 ? -1.0 : 1.0);
            idle_cycle(1.0, sign * temp_drift, -sign * vdd_drift * 1e-3, exit_errors, kept, ok);
            if (!ok) $fatal(1, "tb_slice: idle entry or exit did not complete");
            case (cycle)
                0: begin
                    $display("idle_exit_errors = %0d", exit_errors);
                    $display("idle_codes_kept = %0d", kept);
                end
                1: $display("idle_exit_errors_colder = %0d", exit_errors);
                default: $display("idle_exit_errors_hotter = %0d", exit_errors);
            endcase
            if (cycle > 0 && exit_errors > exit_worst) exit_worst = exit_errors;
        end
        if ($test$plusargs("no_drift")) begin
            $display("sim_time_us = %.3f", $realtime / 1e6);
            return;
        end
        $display("idle_exit_errors_drift = %0d", exit_worst);

        // sampling margin over a PRBS stretch after exits with a smaller drift, both directions
        if (!$value$plusargs("margin_drift_temp=%f", temp_drift)) temp_drift = 10.0;
        if (!$value$plusargs("margin_drift_vdd_mv=%f", vdd_drift)) vdd_drift = 5.0;
        if (!$value$plusargs("prbs_bits=%d", bursts)) bursts = 4096;
        drift_margin = 1e9;
        for (int side = 0; side < 2; side++) begin
            real sign;
            sign = side == 0 ? -1.0 : 1.0;
            idle_cycle(1.0, sign * temp_drift, -sign * vdd_drift * 1e-3, exit_errors, kept, ok);
            if (!ok) $fatal(1, "tb_slice: idle entry or exit did not complete");
            u_model.margin_start();
            run_bursts(bursts, 200.0, ok);
            if (!ok) $fatal(1, "tb_slice: PRBS bursts after the drift did not run");
            margin = u_model.margin_report(worst_dq, worst_odd, compared, height);
            $display("margin_after_drift_%s_ui = %.4f", side == 0 ? "colder" : "hotter", margin);
            if (margin < drift_margin) drift_margin = margin;
        end
        $display("margin_after_drift_ui = %.4f", drift_margin);
        $display("sim_time_us = %.3f", $realtime / 1e6);
    endtask

    // Trains, then moves every pad in steps and prints the eye levels at each sampler input over a
    // short PRBS capture at the trained codes, one line per step and sampler.
    task automatic run_offset_mode();
        bit     ok;
        int     bits;
        int     steps;
        real    span;
        real    shift;
        int     compared;
        real    lowest_one;
        real    highest_zero;
        real    threshold;

        run_train_mode();

        if (!$value$plusargs("prbs_bits=%d", bits)) bits = 1024;
        if (!$value$plusargs("shift_span_mv=%f", span)) span = 200.0;
        if (!$value$plusargs("shift_steps=%d", steps)) steps = 100;
        for (int step = 0; step <= steps; step++) begin
            shift = -span + 2.0 * span * step / steps;
            u_model.set_pad_shift(shift * 1e-3);
            u_model.margin_start();
            run_bursts(bits, 200.0, ok);
            if (!ok) $fatal(1, "tb_slice: PRBS bursts did not run");
            u_model.capture_stop();
            for (int k = 0; k < DQ; k++)
                for (int odd = 0; odd < 2; odd++) begin
                    u_model.eye_levels(k, odd[0], lowest_one, highest_zero, threshold, compared);
                    $display("eye_scan %0d %0d %.4f %.5f %.5f %.5f %0d", k, odd, shift, lowest_one * 1e3,
                             highest_zero * 1e3, threshold * 1e3, compared);
                end
        end
        u_model.set_pad_shift(0.0);
        $display("scan_steps = %0d", steps + 1);
    endtask

    // Trains, then runs the number of PRBS bits asked for; the caller times two lengths.
    task automatic run_speed_mode();
        real    took;
        bit     ok;
        longint bits;
        longint bits_start;
        longint bits_end;
        if (!$value$plusargs("prbs_bits=%d", bits)) bits = 16384;
        train(took, ok);
        if (!ok) $fatal(1, "tb_slice: training did not finish");
        read_bits(bits_start);
        run_bursts(bits, 10000.0, ok);
        if (!ok) $fatal(1, "tb_slice: PRBS bursts did not run");
        read_bits(bits_end);
        $display("speed_bits = %0d", (bits_end - bits_start) * DQ);
        $display("sim_time_us = %.3f", $realtime / 1e6);
    endtask

    // Trains and takes the sampling margin as in the model mode, then moves the strobe by the bench
    // knob with every trained code held and counts PRBS errors over all DQ at each offset.
    // The strobe is moved only after the last burst of a point has been checked, because the
    // strobe source queues its edges with the delay in force when the word is loaded.
    task automatic run_scan_mode();
        bit     ok;
        longint bits;
        longint errors;
        real    first;
        real    last;
        real    step;
        int     wanted;
        int     points;

        if (!$value$plusargs("scan_from_ps=%f", first)) first = -80.0;
        if (!$value$plusargs("scan_to_ps=%f", last)) last = 80.0;
        if (!$value$plusargs("scan_step_ps=%f", step)) step = 2.0;
        if (!$value$plusargs("scan_bits=%d", wanted)) wanted = 4096;
        if (step <= 0 || last < first) $fatal(1, "tb_slice: the scan needs scan_step_ps > 0 and scan_to_ps >= scan_from_ps");

        run_margin_mode();

        // offsets
        points = int'($floor((last - first) / step + 1e-6)) + 1;
        for (int i = 0; i < points; i++) begin
            real offset;
            offset = first + i * step;
            repeat (64) @(posedge clk_word);
            u_model.set_strobe_extra(offset * 1e-12);
            command(CLEAR);
            run_bursts(wanted, 200.0, ok);
            if (!ok) $fatal(1, "tb_slice: PRBS bursts did not run at %.2f ps", offset);
            repeat (64) @(posedge clk_word);
            read_bits(bits);
            read_errors(errors);
            $display("scan %.2f ps: %0d errors in %0d bits", offset, errors, bits * DQ);
        end
        u_model.set_strobe_extra(0.0);
        $display("scan_points = %0d", points);
    endtask

    // The logic bench's cases are compiled only into its own build.
`ifdef LOGIC_CASES
    `include "tb_slice_cases.svh"
`endif

endmodule
