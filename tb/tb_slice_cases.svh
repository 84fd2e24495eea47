// CASES OF THE LOGIC BENCH
// Each case checks itself; the run prints its name and the number of failed checks.

task automatic run_case();
    codes_t codes;
    bit     ok;
    bit     trained;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_slice: +case=NAME is required");

    // knobs that act during the first training
    if (case_name == "stuck") u_model.set_stuck_zero(8'h04);
    if (case_name == "slow_vref") u_model.set_vref_tau_scale(1e-3);

    trained = 0;
    if (case_name inside {"read_first", "read_last", "stuck", "gate", "idle", "slow_vref", "read_twice", "phase"}) begin
        train(took_first, ok);
        read_codes(codes);
        print_codes(codes);
        print_status();
        $display("train_time_us = %.3f", took_first);
        check(ok, "first training finished");
        trained = ok;
    end

    case (case_name)
        "zq": case_zq();
        "zq_open": case_zq_open();
        "offset": case_offset();
        "trim_rail": case_trim_rail();
        "read_first": if (trained) case_read_edge(codes, 1);
        "read_last": if (trained) case_read_edge(codes, 0);
        "stuck": case_stuck();
        "gate": if (trained) case_gate();
        "phase": if (trained) case_phase(codes);
        "idle": if (trained) case_idle();
        "slow_vref": if (trained) case_slow_vref(codes);
        "read_twice": if (trained) case_read_twice(codes);
        "timeout": case_timeout();
        "idle_in_zq": case_idle_in_step(SEQUENCE_ZQ);
        "idle_in_offset": case_idle_in_step(SEQUENCE_OFFSET);
        "idle_in_gate": case_idle_in_step(SEQUENCE_GATE);
        "idle_in_read": case_idle_in_step(SEQUENCE_READ);
        "idle_with_request": case_request_over_idle(1);
        "request_asleep": case_request_over_idle(0);
        default: $fatal(1, "tb_slice: unknown case %s", case_name);
    endcase
    $display("case %s done", case_name);
    $display("checks_failed = %0d", failures);
endtask

// ZQ
// The sequencer's search, replayed on the model's replica and comparator, so the bench knows the
// exact codes that two searches averaged and rounded to nearest must give.
function automatic int reference_search(bit phase, bit swap, int pullup_code);
    int code;
    code = 32;
    for (int b = 5; b >= 0; b--) begin
        bit q;
        q = u_model.comparator.decide(u_model.replica.node(phase, code, pullup_code, 1.0), swap, 1.0);
        if (phase ? !q : q) code = code & ~(1 << b);
        if (b > 0) code = code | (1 << (b - 1));
    end
    return code;
endfunction

task automatic case_zq();
    real         took;
    bit          ok;
    logic [15:0] status;
    logic [15:0] codes;
    real         driver;
    real         odt;
    calibrate(ZQ_START, 50.0, took, ok);
    check(ok, "ZQ calibration finished");
    read_register(STATUS, status);
    read_register(ZQ, codes);
    driver = u_model.driver_ohm(codes[5:0]);
    odt = u_model.odt_ohm(codes[13:8]);
    $display("zqpd = %0d driver_ohm = %.2f", codes[5:0], driver);
    $display("zqpu = %0d odt_ohm = %.2f", codes[13:8], odt);
    check(!status[ZQ_FAIL], "zq_fail clear");
    check(driver >= 43.2 && driver <= 52.8, "driver within 48 Ohm +-10 %");
    check(odt >= 54.0 && odt <= 66.0, "termination within 60 Ohm +-10 %");
    begin
        int up_code;
        int down_code;
        up_code = (reference_search(0, 0, 0) + reference_search(0, 1, 0) + 1) / 2;
        down_code = (reference_search(1, 0, up_code) + reference_search(1, 1, up_code) + 1) / 2;
        $display("reference zqpu = %0d zqpd = %0d", up_code, down_code);
        check(codes[13:8] == up_code, "zqpu is the rounded average of the two searches");
        check(codes[5:0] == down_code, "zqpd is the rounded average of the two searches");
    end
endtask

task automatic case_zq_open();
    real         took;
    bit          ok;
    logic [15:0] status;
    logic [15:0] earlier;
    logic [15:0] later;
    calibrate(ZQ_START, 50.0, took, ok);
    check(ok, "first ZQ calibration finished");
    read_register(ZQ, earlier);
    u_model.set_rzq_open(1);
    calibrate(ZQ_START, 50.0, took, ok);
    check(ok, "ZQ calibration with RZQ open finished");
    read_register(STATUS, status);
    read_register(ZQ, later);
    $display("zq before = %h after = %h zq_fail = %0d", earlier, later, status[ZQ_FAIL]);
    check(status[ZQ_FAIL], "zq_fail set with RZQ open");
    check(later == earlier, "codes kept with RZQ open");
endtask

// SAMPLER OFFSETS
task automatic case_offset();
    real         took;
    bit          ok;
    logic [15:0] rail;
    codes_t      codes;
    real         ideal;
    calibrate(ZQ_START, 50.0, took, ok);
    check(ok, "ZQ calibration finished");
    calibrate(OFFSET_START, 500.0, took, ok);
    check(ok, "offset calibration finished");
    $display("offset_time_us = %.3f", took);
    read_codes(codes);
    read_register(TRIM_RAIL, rail);
    check(rail == 0, "no trim railed");
    for (int k = 0; k < DQ; k++) begin
        ideal = u_model.ideal_trim(k, 0);
        $display("dq%0d trim_even = %0d ideal %.2f", k, codes.even[k], ideal);
        check(codes.even[k] >= ideal - 1.0 && codes.even[k] <= ideal + 1.0,
              $sformatf("dq%0d even trim within one step", k));
        ideal = u_model.ideal_trim(k, 1);
        $display("dq%0d trim_odd = %0d ideal %.2f", k, codes.odd[k], ideal);
        check(codes.odd[k] >= ideal - 1.0 && codes.odd[k] <= ideal + 1.0,
              $sformatf("dq%0d odd trim within one step", k));
    end
endtask

// DQ 2 carries an offset no trim can cancel.
task automatic case_trim_rail();
    real         took;
    bit          ok;
    logic [15:0] rail;
    logic [15:0] status;
    codes_t      earlier;
    codes_t      later;
    u_model.set_offsets(2, 60e-3, -15e-3, -15e-3);
    calibrate(ZQ_START, 50.0, took, ok);
    read_codes(earlier);
    calibrate(OFFSET_START, 500.0, took, ok);
    check(ok, "offset calibration finished");
    read_codes(later);
    read_register(TRIM_RAIL, rail);
    read_register(STATUS, status);
    $display("trim_rail = %h dq2 trims %0d %0d", rail, later.even[2], later.odd[2]);
    check(rail[4] && rail[5], "both DQ 2 samplers flagged");
    check((rail & ~16'h0030) == 0, "no other sampler flagged");
    check(status[RAIL], "trim_rail status set");
    check(later.even[2] == earlier.even[2] && later.odd[2] == earlier.odd[2], "DQ 2 trims kept");
endtask

// READ TRAINING
// The strobe is moved by the bench knob so that the window of the DQ nearest one end of the line is cut
// by that end by a few codes. That DQ must move its latency by one and train in its next whole window,
// one UI further in, and every other DQ must stay in its own.
task automatic case_read_edge(input codes_t codes, input bit first);
    codes_t      moved;
    bit          ok;
    real         took;
    int          low;
    int          high;
    int          target;
    int          edge_dq;
    int          shift_codes;
    int          ui_codes;
    real         shift;
    logic [15:0] status;
    int          half;
    int          width;
    logic [15:0] window;
    low = 255;
    high = 0;
    half = 0;
    edge_dq = 0;
    for (int k = 0; k < DQ; k++) begin
        if (first ? codes.delay[k] < low : codes.delay[k] > high) edge_dq = k;
        if (codes.delay[k] < low) low = codes.delay[k];
        if (codes.delay[k] > high) high = codes.delay[k];
        read_register(WINDOWS + 8'(2 * k), window);
        width = int'(window[15:8]) - int'(window[7:0]) + 1;
        if (width / 2 > half) half = width / 2;
    end

    target = first ? half - 6 : 255 - half + 6;
    shift_codes = first ? low - target : high - target;
    ui_codes = int'(u_model.ui / u_model.delay_step());
    $display("widest half window %0d codes, dq%0d centred at %0d, one UI %0d codes", half, edge_dq, target,
             ui_codes);
    shift = shift_codes * u_model.delay_step();
    $display("strobe moved by %.1f ps", shift * 1e12);
    u_model.set_strobe_extra(shift);
    set_control(LATENCY_AUTO, 1'b0);
    calibrate(GATE_START, 500.0, took, ok);
    check(ok, "gate training finished");
    calibrate(READ_START, 2000.0, took, ok);
    check(ok, "read training finished");
    read_codes(moved);
    read_register(STATUS, status);
    check(!status[TRAIN_FAIL], "training passed");
    for (int k = 0; k < DQ; k++) begin
        int expected;
        int step;
        step = latency_of(codes, k) - latency_of(moved, k);
        expected = codes.delay[k] - shift_codes + step * ui_codes;
        $display("moved strobe: dq%0d latency %0d to %0d, delay %0d (expected %0d), vref %0d", k,
                 latency_of(codes, k), latency_of(moved, k), moved.delay[k], expected, moved.vref[k]);
        check(step == 0 || step == (first ? 1 : -1), $sformatf("dq%0d latency moved one UI at most, inwards", k));
        check(moved.delay[k] <= expected + 8 && moved.delay[k] + 8 >= expected,
              $sformatf("dq%0d centred in its window", k));
        if (k == edge_dq) check(step != 0, $sformatf("dq%0d, cut by the end, moved to its next window", k));
    end
endtask

task automatic case_stuck();
    bit          ok;
    logic [15:0] status;
    read_register(STATUS, status);
    check(status[TRAIN_FAIL], "train_fail set with DQ 2 stuck at zero");
    run_bursts(512, 20.0, ok);
    read_register(STATUS, status);
    check(status[RX_LOST], "rx_lost set with DQ 2 stuck at zero");
endtask

// Gate opening and closing in the middle of the static preamble and postamble.
task automatic case_gate();
    bit     ok;
    real    open_after;
    real    open_before;
    real    close_after;
    real    close_before;
    real    spare;
    logic [15:0] status;
    read_register(STATUS, status);
    check(!status[GATE_FAIL], "gate training passed");
    run_bursts(256, 20.0, ok);
    u_model.strobe.gate_margins(open_after, open_before, close_after, close_before);
    $display("gate opens %.1f ps into the static preamble, %.1f ps before its end", open_after * 1e12, open_before * 1e12);
    $display("gate closes %.1f ps into the static postamble, %.1f ps before its end", close_after * 1e12, close_before * 1e12);
    spare = 0.25 * 2 * u_model.strobe.pre_static * u_model.ui;
    check(open_after >= spare && open_before >= spare, "gate opens a quarter of the static preamble from its ends");
    spare = 0.25 * 2 * u_model.strobe.post_static * u_model.ui;
    check(close_after >= spare && close_before >= spare, "gate closes a quarter of the static postamble from its ends");
endtask

task automatic case_idle();
    bit     ok;
    int     exit_errors;
    bit     kept;
    idle_cycle(2.0, 0.0, 0.0, exit_errors, kept, ok);
    check(ok, "idle entry and exit completed");
    $display("idle_exit_errors = %0d", exit_errors);
    check(exit_errors == 0, "first word after exit error-free");
    check(kept, "every code kept over idle");
endtask

// Training with the slowest Vref settling must land where it lands with a Vref that settles at once.
// The logic is reset between the two, so that each is a first training.
task automatic case_slow_vref(input codes_t quick);
    codes_t      slow;
    bit          ok;
    real         took;
    real         scale;
    logic [15:0] status;
    logic [15:0] quick_range [DQ];
    logic [15:0] range;
    if (!$value$plusargs("slow_vref_scale=%f", scale)) scale = 1.0;
    for (int k = 0; k < DQ; k++) read_register(8'h41 + 8'(2 * k), quick_range[k]);
    start_up();
    u_model.set_vref_tau_scale(scale);
    train(took, ok);
    check(ok, "training with slow Vref finished");
    read_codes(slow);
    read_register(STATUS, status);
    check(!status[TRAIN_FAIL], "training with slow Vref passed");
    for (int k = 0; k < DQ; k++) begin
        read_register(8'h41 + 8'(2 * k), range);
        $display("dq%0d vref quick %0d (passing %0d..%0d) slow %0d (passing %0d..%0d), delay quick %0d slow %0d",
                 k, quick.vref[k], quick_range[k][6:0], quick_range[k][14:8], slow.vref[k], range[6:0], range[14:8],
                 quick.delay[k], slow.delay[k]);
        check(slow.vref[k] <= quick.vref[k] + 1 && slow.vref[k] + 1 >= quick.vref[k],
              $sformatf("dq%0d Vref within one code", k));
        check(slow.delay[k] <= quick.delay[k] + 1 && slow.delay[k] + 1 >= quick.delay[k],
              $sformatf("dq%0d delay within one code", k));
    end
endtask

// A second read training at the same corner must give the codes of the first.
task automatic case_read_twice(input codes_t first);
    codes_t      again;
    bit          ok;
    real         took;
    logic [15:0] status;
    calibrate(READ_START, 2000.0, took, ok);
    check(ok, "second read training finished");
    read_codes(again);
    read_register(STATUS, status);
    check(!status[TRAIN_FAIL], "second read training passed");
    for (int k = 0; k < DQ; k++) begin
        $display("dq%0d vref %0d then %0d, delay %0d then %0d", k, first.vref[k], again.vref[k],
                 first.delay[k], again.delay[k]);
        check(again.vref[k] <= first.vref[k] + 1 && again.vref[k] + 1 >= first.vref[k],
              $sformatf("dq%0d Vref within one code", k));
        check(again.delay[k] <= first.delay[k] + 1 && again.delay[k] + 1 >= first.delay[k],
              $sformatf("dq%0d delay within one code", k));
    end
endtask

// A training step limit of 1024 word clocks stops the sequence.
task automatic case_timeout();
    codes_t      earlier;
    codes_t      later;
    bit          ok;
    real         took;
    logic [15:0] status;
    read_codes(earlier);
    write_register(TIMEOUT, 16'd1);
    calibrate(SEQUENCE_START, 200.0, took, ok);
    check(ok, "the sequence ended");
    read_register(STATUS, status);
    read_codes(later);
    $display("timed_out = %0d train_fail = %0d after %.3f us", status[TIMED_OUT], status[TRAIN_FAIL], took);
    check(status[TIMED_OUT], "timed_out set");
    check(status[TRAIN_FAIL], "train_fail set");
    check(later.gate == earlier.gate && later.latency == earlier.latency, "gate and latency kept");
    for (int k = 0; k < DQ; k++)
        check(later.vref[k] == earlier.vref[k] && later.delay[k] == earlier.delay[k],
              $sformatf("dq%0d Vref and delay kept", k));
endtask

// READ TRAINING AT ANY STROBE PHASE
// The taps are moved or spread by the model's knobs. Every DQ must keep a whole window as wide as the
// others and sample with margin.
task automatic case_phase(input codes_t codes);
    bit          ok;
    logic [15:0] window;
    int          first [DQ];
    int          width [DQ];
    int          widest;
    int          worst_dq;
    bit          worst_odd;
    int          compared;
    real         height;
    real         margin;
    int          bits_wanted;
    widest = 0;
    for (int k = 0; k < DQ; k++) begin
        read_register(WINDOWS + 8'(2 * k), window);
        first[k] = window[7:0];
        width[k] = window == '0 ? 0 : int'(window[15:8]) - int'(window[7:0]) + 1;
        if (width[k] > widest) widest = width[k];
    end
    if (!$value$plusargs("prbs_bits=%d", bits_wanted)) bits_wanted = 1024;
    u_model.margin_start();
    run_bursts(bits_wanted, 200.0, ok);
    check(ok, "PRBS bursts ran");
    margin = u_model.margin_report(worst_dq, worst_odd, compared, height);
    for (int k = 0; k < DQ; k++) begin
        real own;
        own = u_model.margin_of[k][0] < u_model.margin_of[k][1] ? u_model.margin_of[k][0] : u_model.margin_of[k][1];
        $display("dq%0d latency %0d delay %0d window %0d..%0d margin %.4f UI", k, latency_of(codes, k),
                 codes.delay[k][7:0], first[k], first[k] + width[k] - 1, own);
        check(width[k] + 3 >= widest, $sformatf("dq%0d window within 3 codes of the widest", k));
        check(width[k] > 0 && first[k] > 0 && first[k] + width[k] - 1 < 255,
              $sformatf("dq%0d window inside the line", k));
        check(own >= 0.50, $sformatf("dq%0d margin at least 0.50 UI", k));
    end
    $display("widest window %0d codes, worst margin %.4f UI on dq%0d", widest, margin, worst_dq);
endtask

// IDLE ENTRY AROUND TRAINING
localparam int SEQUENCE_IDLE = 0, SEQUENCE_ZQ = 1, SEQUENCE_OFFSET = 2, SEQUENCE_GATE = 3, SEQUENCE_READ = 4;

int  request_state = -1;     // sequencer state when idle_request rose
bit  requested = 0;
bit  slept_running = 0;      // asleep while the sequencer ran a step
bit  ran_requested = 0;      // a step ran while idle was requested
real sequence_started = 0;   // last start of the whole sequence
real woke_at = 0;            // last end of a wake-up from idle

// Flops start from random values, so the watch starts with the reset's release.
always @(posedge clk_word) if (rst_n) begin
    if (u_logic.idle_request && !requested) request_state = u_logic.sequence_control.state;
    requested = u_logic.idle_request;
    if (u_logic.asleep && u_logic.sequence_control.state != SEQUENCE_IDLE) slept_running = 1;
    if (u_logic.idle_request && u_logic.sequence_control.state != SEQUENCE_IDLE) ran_requested = 1;
    if (u_logic.start_zq) sequence_started = $realtime;
    if (u_logic.woke) woke_at = $realtime;
end

// A stalled sequence ends with the training time-out (256 x 1024 word clocks), so the waits below are
// longer than that, to show the time-out in the status rather than a missing wake-up.
localparam real IDLE_LIMIT_US = 700.0;

task automatic check_trained(input logic [15:0] status);
    $display("status = %h", status);
    check(!status[BUSY], "busy low");
    check(!status[TIMED_OUT], "timed_out clear");
    check(!status[TRAIN_FAIL], "train_fail clear");
    check(!status[GATE_FAIL] && !status[READ_FAIL], "gate_fail and read_fail clear");
    check(!status[ZQ_FAIL], "zq_fail clear");
endtask

// Idle requested while the sequencer is in one step: the sequence runs to its end before the slice
// sleeps, and the first word after the exit is compared.
task automatic case_idle_in_step(input int step);
    codes_t      entered;
    codes_t      left;
    bit          ok;
    int          exit_errors;
    logic [15:0] status;
    quick_settings();
    command(SEQUENCE_START);
    for (int i = 0; i < 250000 && u_logic.sequence_control.state != step; i++) @(posedge clk_word);
    check(u_logic.sequence_control.state == step, "sequencer reached the step");
    set_control(IDLE_REQUEST, 1'b1);
    wait_status(ASLEEP, 1'b1, IDLE_LIMIT_US, ok);
    $display("asleep_at_us = %.3f", $realtime / 1e6);
    check(ok, "asleep while idle requested");
    check(request_state == step, "idle requested in the step");
    check(!slept_running, "asleep only after the sequence ended");
    read_register(STATUS, status);
    check_trained(status);
    if (!ok) return;

    read_codes(entered);
    set_control(PRBS_ON, 1'b1);
    leave_idle(exit_errors, ok);
    check(ok, "idle exit completed");
    $display("idle_exit_errors = %0d", exit_errors);
    check(exit_errors == 0, "first word after exit error-free");
    read_codes(left);
    check(same_codes(entered, left), "every code kept over idle");
endtask

// The whole sequence requested with idle, in one write or while asleep, waits for the exit and then runs.
task automatic case_request_over_idle(input bit one_write);
    bit          ok;
    logic [15:0] status;
    quick_settings();
    if (!one_write) begin
        set_control(IDLE_REQUEST, 1'b1);
        wait_status(ASLEEP, 1'b1, 5.0, ok);
        check(ok, "asleep before the request");
    end
    control[IDLE_REQUEST] = 1'b1;
    command(SEQUENCE_START);
    wait_status(ASLEEP, 1'b1, IDLE_LIMIT_US, ok);
    check(ok, "asleep with the request held");
    #(1e6);
    read_register(STATUS, status);
    $display("status asleep = %h", status);
    check(status[ASLEEP] && status[BUSY], "request pending while asleep");

    set_control(IDLE_REQUEST, 1'b0);
    wait_status(AWAKE, 1'b1, 5.0, ok);
    check(ok, "awake after the exit");
    wait_status(BUSY, 1'b0, IDLE_LIMIT_US, ok);
    $display("trained_at_us = %.3f", $realtime / 1e6);
    check(ok, "training after the exit finished");
    check(!ran_requested, "no step ran while idle was requested");
    check(woke_at > 0 && sequence_started > woke_at, "sequence started after the exit");
    read_register(STATUS, status);
    check_trained(status);
endtask
