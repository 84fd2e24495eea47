// Analog side of the slice (8 DQ, strobe, bench DRAM strobe and RZQ) as a real-number model.
`timescale 1ps/1fs

module slice_model
    import lyspod_model::*;
#(
    parameter int DQ = 8
) (
    input  logic              clk_word,
    input  logic [DQ*16-1:0]  tx_word,
    input  logic              tx_burst,
    input  logic              burst_next,
    input  logic [15:0]       gate_word,
    input  logic              rx_en,
    input  logic              odt_en,
    input  logic              cal,
    input  logic [DQ*7-1:0]   vref_code,
    input  logic [DQ*8-1:0]   dly_code,
    input  logic [DQ*7-1:0]   trim_even,
    input  logic [DQ*7-1:0]   trim_odd,
    input  logic [5:0]        zqpd,
    input  logic [5:0]        zqpu,
    input  logic              zq_active,
    input  logic              zq_phase,
    input  logic [5:0]        zq_code,
    input  logic              zq_swap,
    input  logic              zq_clk,
    output logic [DQ-1:0]     rx_clk,
    output logic [DQ-1:0]     rx_clkb,
    output logic [DQ-1:0]     rx_q_even,
    output logic [DQ-1:0]     rx_q_odd,
    output logic              zq_q
);

    localparam int HISTORY = 131072;     // preamplifier output kept per DQ, grid points
    localparam int SLOTS = 8192;         // sent bits kept per DQ, UI
    localparam int CLOCK = 0;

    // KNOBS
    string         params_path;
    string         corner;
    real           pre_offset [DQ];      // preamplifier pair, input-referred (V)
    real           samp_offset_even [DQ];    // sampler threshold shift at its input (V)
    real           samp_offset_odd [DQ];
    real           noise_rms;            // at the sampler input (V)
    real           pad_shift;            // added to every pad outside calibration (V)
    logic [DQ-1:0] stuck_zero;
    int            grid_div;
    real           clock_grid;           // sampler clock edges reach the logic on this grid (s)
    longint        noise_state;

    // BLOCKS
    slice_params   p;
    pod_tx         tx;
    rx_sampler     sampler;
    strobe_path    strobe;
    zq_replica     replica;
    zq_cmp         comparator;
    event_heap     events;

    // STATE
    bit            ready;
    real           dt;
    real           ui;
    real           supply;               // 1 + supply offset / VDD
    real           history [DQ][HISTORY];
    bit            last_bit [DQ];
    real           fall_scale [DQ];      // swing scale of the line's last falling edge
    real           last_word_edge;
    real           word_period;
    longint        words;
    real           origin;               // launch of slot 0 of the first word
    bit            sent [DQ][SLOTS];
    bit            data_slot [SLOTS];
    bit            cal_now;
    bit            cal_before;
    real           cal_since;
    real           data_latency;         // launch to the mid crossing at the preamplifier output
    longint        quiet_span;           // grid points a line stays quiet before its filter restarts settled

    // capture and margin
    bit            capturing;
    real           capture_start;
    real           last_capture;
    bit            margins_ready;
    real           margin_of [DQ][2];
    int            compared_of [DQ][2];
    real           height_of [DQ][2];
    real           setup_of [DQ][2];
    real           hold_of [DQ][2];
    int            capture_dq[$];
    bit            capture_odd[$];
    real           capture_time[$];
    real           capture_threshold[$];
    real           rise_time [DQ];
    real           fall_time [DQ];
    real           capture_slack;

    // HOT BLOCKS
    // Modules rather than classes, because every call through a class handle costs an atomic
    // reference count in Verilator and these run at every grid point.
    pod_channel #(.LINES(DQ)) u_channel ();
    rx_preamp   #(.LINES(DQ)) u_preamp ();
    vref_select #(.LINES(DQ)) u_vref ();
    idle_wake                 u_wake ();
    pod_channel #(.LINES(3))  u_scratch_channel ();    // isolated edges and waveforms
    rx_preamp   #(.LINES(3))  u_scratch_preamp ();

    assign rx_clkb = ~rx_clk;

    // SET-UP
    initial begin
        ready = 0;
        rx_clk = '0;
        rx_q_even = '0;
        rx_q_odd = '0;
        zq_q = 0;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "slice_model: +params=FILE is required");
        if (!$value$plusargs("corner=%s", corner)) $fatal(1, "slice_model: +corner=NAME is required");
        p = new(params_path, corner);
        ui = p.get("ui");
        if (!$value$plusargs("grid_div=%d", grid_div)) grid_div = 16;
        if ($value$plusargs("clock_grid_ps=%f", clock_grid)) clock_grid *= 1e-12;
        else clock_grid = ui / 2;
        dt = ui / grid_div;

        tx = new(p);
        u_channel.setup(p, dt, DQ, tx.pad_high);
        u_preamp.setup(p, dt);
        u_vref.setup(p);
        sampler = new(p);
        strobe = new(p);
        replica = new(p);
        comparator = new(p);
        events = new();
        u_wake.setup(p, u_preamp.y_limit);

        read_knobs();
        strobe.check_timing();
        data_latency = measure_latency();
        quiet_span = longint'(2e-9 / dt);

        supply = 1.0;
        last_word_edge = 0;
        word_period = 2e-9;
        words = 0;
        capturing = 0;
        capture_slack = 1.0;
        cal_now = 0;
        cal_before = 0;
        cal_since = 0;
        foreach (last_bit[k]) last_bit[k] = 1;
        foreach (fall_scale[k]) fall_scale[k] = 1.0;
        foreach (rise_time[k]) begin rise_time[k] = -1; fall_time[k] = -1; end
        for (int k = 0; k < DQ; k++) u_preamp.settle(k, 0.0);
        ready = 1;
    end

    function automatic void read_knobs();
        real number;
        int  whole;
        // worst sign: both offsets push the decision the same way
        for (int k = 0; k < DQ; k++) begin
            pre_offset[k] = 15e-3;
            samp_offset_even[k] = -15e-3;
            samp_offset_odd[k] = -15e-3;
        end
        noise_rms = 0;
        pad_shift = 0;
        stuck_zero = '0;
        noise_state = 64'h9E3779B97F4A7C15;
        if ($value$plusargs("pre_offset_mv=%f", number)) foreach (pre_offset[k]) pre_offset[k] = number * 1e-3;
        if ($value$plusargs("samp_offset_mv=%f", number))
            for (int k = 0; k < DQ; k++) begin
                samp_offset_even[k] = number * 1e-3;
                samp_offset_odd[k] = number * 1e-3;
            end
        // one DQ's own offsets, after the offsets of every DQ
        for (int k = 0; k < DQ; k++) begin
            if ($value$plusargs($sformatf("pre_offset_dq%0d_mv=%%f", k), number)) pre_offset[k] = number * 1e-3;
            if ($value$plusargs($sformatf("samp_offset_even_dq%0d_mv=%%f", k), number)) samp_offset_even[k] = number * 1e-3;
            if ($value$plusargs($sformatf("samp_offset_odd_dq%0d_mv=%%f", k), number)) samp_offset_odd[k] = number * 1e-3;
        end
        // unequal offsets within the 15 mV of each pair, for the offset calibration check
        if ($test$plusargs("offset_spread"))
            for (int k = 0; k < DQ; k++) begin
                pre_offset[k] = 15e-3 * $cos(0.9 * k);
                samp_offset_even[k] = -15e-3 * $sin(0.7 * k + 0.4);
                samp_offset_odd[k] = 15e-3 * $cos(1.3 * k + 0.2);
            end
        if ($value$plusargs("noise_mv=%f", number)) noise_rms = number * 1e-3;
        if ($value$plusargs("noise_seed=%d", whole)) noise_state = 64'h9E3779B97F4A7C15 ^ longint'(whole);
        if ($value$plusargs("stuck_zero=%h", whole)) stuck_zero = whole[DQ-1:0];
        if ($test$plusargs("rzq_open")) replica.rzq_open = 1;
        if ($value$plusargs("strobe_extra_ps=%f", number)) strobe.extra = number * 1e-12;
        // added strobe tap skew, DQ k later by k steps
        if ($value$plusargs("tap_skew_ps=%f", number))
            for (int k = 0; k < DQ; k++) begin
                strobe.tap_rise[k] += k * number * 1e-12;
                strobe.tap_fall[k] += k * number * 1e-12;
            end
        // every tap moved by the same time, and the taps' spread about the first tap scaled
        if ($value$plusargs("tap_spread_scale=%f", number))
            for (int k = DQ - 1; k >= 0; k--) begin
                strobe.tap_rise[k] = strobe.tap_rise[0] + number * (strobe.tap_rise[k] - strobe.tap_rise[0]);
                strobe.tap_fall[k] = strobe.tap_fall[0] + number * (strobe.tap_fall[k] - strobe.tap_fall[0]);
            end
        if ($value$plusargs("tap_shift_ps=%f", number))
            for (int k = 0; k < DQ; k++) begin
                strobe.tap_rise[k] += number * 1e-12;
                strobe.tap_fall[k] += number * 1e-12;
            end
        if ($value$plusargs("strobe_rx_offset_mv=%f", number)) strobe.released_high = number > 0;
        if ($value$plusargs("first_pulse_idle_ps=%f", number)) strobe.long_idle = number * 1e-12;
        if ($value$plusargs("temp_offset=%f", number)) set_drift(number, strobe.vdd_offset);
        if ($value$plusargs("vdd_offset_mv=%f", number)) set_drift(strobe.temp_offset, number * 1e-3);
        if ($value$plusargs("vref_tau_scale=%f", number))
            u_vref.tau_scale = number;
        if ($value$plusargs("pre_static_tck=%d", whole)) strobe.pre_static = whole;
        if ($value$plusargs("pre_toggle_tck=%d", whole)) strobe.pre_toggle = whole;
        if ($value$plusargs("post_toggle_tck=%d", whole)) strobe.post_toggle = whole;
        if ($value$plusargs("post_static_tck=%d", whole)) strobe.post_static = whole;
    endfunction

    // KNOB TASKS
    function automatic void set_drift(real temp_offset, real vdd_offset);
        strobe.apply_drift(p, temp_offset, vdd_offset);
    endfunction

    function automatic void set_strobe_extra(real seconds);
        strobe.extra = seconds;
    endfunction

    function automatic void set_rzq_open(bit open);
        replica.rzq_open = open;
    endfunction

    function automatic void set_stuck_zero(logic [DQ-1:0] mask);
        stuck_zero = mask;
    endfunction

    function automatic void set_pad_shift(real volts);
        pad_shift = volts;
    endfunction

    function automatic void set_vref_tau_scale(real scale);
        u_vref.tau_scale = scale;
    endfunction

    function automatic void set_offsets(int k, real pre, real even, real odd);
        pre_offset[k] = pre;
        samp_offset_even[k] = even;
        samp_offset_odd[k] = odd;
    endfunction

    // trim code (not rounded) that cancels the offsets seen with cal set
    function automatic real ideal_trim(int k, bit odd);
        return sampler.code_for(u_preamp.dc(pre_offset[k]) - (odd ? samp_offset_odd[k] : samp_offset_even[k]));
    endfunction

    // FIGURES FOR THE BENCHES
    function automatic real driver_ohm(int code);
        return tx.rpd[code];
    endfunction

    function automatic real odt_ohm(int code);
        return tx.rpu[code];
    endfunction

    function automatic real delay_step();
        return (strobe.dly_rise[255] - strobe.dly_rise[0]) / 255;
    endfunction

    // NOISE
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state[52:1]) + 0.5) / 4503599627370496.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // PREAMPLIFIER OUTPUT ON THE GRID
    function automatic bit cal_at(real t);
        return t >= cal_since ? cal_now : cal_before;
    endfunction

    function automatic void grid_step(int k);
        longint m;
        real    t;
        real    pad;
        real    x;
        m = u_channel.next_index[k];
        t = m * dt;
        pad = u_channel.take(k) * supply * u_wake.odt(t);
        x = cal_at(t) ? pre_offset[k] : pad + pad_shift - u_vref.at(k, t) + pre_offset[k];
        history[k][int'(m & (HISTORY - 1))] = u_preamp.step(k, x) * u_wake.bias(t);
    endfunction

    // A line with nothing pending for two nanoseconds is not stepped: the filter restarts settled
    // on the slowly moving input (Vref, bias and termination settling) a few points before it is needed.
    function automatic void advance(int k, real t);
        longint target;
        longint jump;
        real    x;
        target = longint'($floor(t / dt)) + 2;
        jump = target - 8;
        if (jump > u_channel.next_index[k] && u_channel.quiet(k, quiet_span)) begin
            u_channel.skip_to(k, jump);
            x = cal_at(jump * dt) ? pre_offset[k]
                : u_channel.level[k] * supply * u_wake.odt(jump * dt) + pad_shift - u_vref.at(k, jump * dt)
                  + pre_offset[k];
            u_preamp.settle(k, x);
            for (longint m = jump - 8; m < jump; m++)
                history[k][int'(m & (HISTORY - 1))] = u_preamp.dc(x) * u_wake.bias(jump * dt);
        end
        while (u_channel.next_index[k] <= target) grid_step(k);
    endfunction

    function automatic real output_at(int k, real t);
        real    position;
        longint m;
        real    fraction;
        position = (t - u_preamp.delay) / dt;
        m = longint'($floor(position));
        fraction = position - m;
        return history[k][int'(m & (HISTORY - 1))]
               + fraction * (history[k][int'((m + 1) & (HISTORY - 1))] - history[k][int'(m & (HISTORY - 1))]);
    endfunction

    function automatic real sampled(int k, real t);
        real half;
        half = sampler.aperture / 2;
        return sampler.weigh(output_at(k, t - half), output_at(k, t), output_at(k, t + half));
    endfunction

    // DECISION
    function automatic bit decide(int k, bit odd, real t_clock);
        real t;
        real threshold;
        real v;
        t = t_clock + sampler.t_sample;
        advance(k, t + sampler.aperture / 2 + dt);
        threshold = sampler.threshold(odd ? trim_odd[7*k +: 7] : trim_even[7*k +: 7],
                                      odd ? samp_offset_odd[k] : samp_offset_even[k]);
        v = sampled(k, t) - threshold;
        if (noise_rms > 0) v += noise_rms * gaussian();
        if (capturing) begin
            if (t - capture_start > 0.8 * HISTORY * dt) margin_stop();
            else begin
                capture_dq.push_back(k);
                capture_odd.push_back(odd);
                capture_time.push_back(t);
                capture_threshold.push_back(threshold);
                last_capture = t;
            end
        end
        return v > 0 && !stuck_zero[k];
    endfunction

    // Capture slack of the kit flip-flop that takes each sampler output on the opposite clock edge,
    // kept over the margin capture only, so gate openings and code changes do not count.
    function automatic void note_slack(int k, bit level, real t);
        real slack;
        if (!capturing) begin
            rise_time[k] = -1;
            fall_time[k] = -1;
            return;
        end
        if (level) begin
            if (fall_time[k] >= 0) begin
                slack = t - (fall_time[k] + sampler.t_cq) - sampler.ff_setup;
                if (t - fall_time[k] < ui * 2 && slack < capture_slack) capture_slack = slack;
            end
            rise_time[k] = t;
        end else begin
            if (rise_time[k] >= 0) begin
                slack = t - (rise_time[k] + sampler.t_cq) - sampler.ff_setup;
                if (t - rise_time[k] < ui * 2 && slack < capture_slack) capture_slack = slack;
            end
            fall_time[k] = t;
        end
    endfunction

    function automatic void handle(real t, int code);
        int kind;
        int k;
        bit level;
        bit d;
        kind = code / 256;
        k = (code % 256) / 2;
        level = code[0];
        case (kind)
            CLOCK: begin
                // The sampler output changes with its own clock edge rather than t_cq later, which
                // halves the event count. The logic captures it on the opposite edge, so nothing
                // races, and the capture slack with t_cq is kept as a figure of its own.
                if (rx_clk[k] != level) begin
                    rx_clk[k] = level;
                    note_slack(k, level, t);
                    d = decide(k, !level, t);
                    if (level) rx_q_even[k] = d;
                    else       rx_q_odd[k] = d;
                end
            end
            default: ;
        endcase
    endfunction

    // WORD LOAD
    always @(posedge clk_word) if (ready) load_word();

    function automatic void load_word();
        real now;
        real launch0;
        real scale;
        int  slot_index;
        now = $realtime * 1e-12;
        if (words > 0) word_period = now - last_word_edge;
        last_word_edge = now;
        launch0 = tx.launch(now, 0);
        if (words == 0) origin = launch0;
        words++;

        // Lines are brought up to the edge first, because the settling laws below start at it.
        for (int k = 0; k < DQ; k++) advance(k, now);

        // enables and codes
        supply = 1.0 + strobe.vdd_offset / tx.vdd;
        u_wake.update(now, rx_en, odt_en);
        for (int k = 0; k < DQ; k++) u_vref.update(k, now, vref_code[7*k +: 7], rx_en, supply);
        if (cal != cal_now) begin
            cal_before = cal_now;
            cal_now = cal;
            cal_since = now;
        end

        // driver and channel
        scale = tx.swing_scale(zqpd, zqpu);
        slot_index = int'((launch0 - origin) / ui);
        for (int slot = 0; slot < 16; slot++) begin
            for (int k = 0; k < DQ; k++) begin
                bit b;
                b = tx_word[16*k + slot];
                // A rising edge returns the line to the terminated level by exactly the step of its fall,
                // so a driver code that changes while the line is low cannot walk the level away.
                if (b != last_bit[k]) begin
                    u_channel.transition(k, b, launch0 + slot * ui, b ? fall_scale[k] : scale);
                    if (!b) fall_scale[k] = scale;
                end
                last_bit[k] = b;
                sent[k][(slot_index + slot) % SLOTS] = b;
            end
            data_slot[(slot_index + slot) % SLOTS] = tx_burst;
        end

        // strobe source, gate and sampler clocks
        strobe.load_word(launch0, burst_next, tx_burst, gate_word);
        strobe.advance(launch0 + word_period + strobe.earliest_offset());
        while (strobe.edge_time.size() > 0) begin
            real t_gate;
            bit  ckg;
            bit  short_pulse;
            t_gate = strobe.edge_time.pop_front();
            ckg = strobe.edge_level.pop_front();
            short_pulse = strobe.edge_short.pop_front();
            for (int k = 0; k < DQ; k++) begin
                real t_clock;
                t_clock = strobe.clock_time(k, t_gate, ckg, short_pulse, dly_code[8*k +: 8]);
                events.push(handed_over(t_clock), CLOCK * 256 + 2 * k + strobe.clock_level(ckg), t_clock);
            end
        end
    endfunction

    // Sampler clock edges of all DQ are handed to the logic on a grid of half a UI, so that one
    // evaluation of the logic serves several DQ. Decisions still use the exact edge times, and the
    // logic only relates each DQ's clocks to each other and to an asynchronous FIFO.
    function automatic real handed_over(real t);
        if (clock_grid <= 0) return t;
        return $ceil(t / clock_grid - 1e-9) * clock_grid;
    endfunction

    // EVENT LOOP
    // The loop wakes just after every word edge at the latest, because a word can add events
    // earlier than the one it is waiting for.
    initial begin
        real now;
        real next;
        real limit;
        real t;
        int  code;
        real exact;
        wait (ready);
        forever begin
            now = $realtime * 1e-12;
            while (events.size() > 0 && events.first_time() <= now + 1e-15) begin
                events.pop(t, code, exact);
                handle(exact, code);
            end
            next = events.first_time();
            limit = last_word_edge + word_period + 0.5e-12;
            if (limit <= now + 1e-15) limit = now + word_period;
            if (next > limit) next = limit;
            #((next - now) * 1e12);
        end
    end

    // ZQ
    always @(posedge zq_clk) begin
        bit d;
        d = zq_active && comparator.decide(replica.node(zq_phase, zq_code, zqpu, supply), zq_swap, supply);
        #200;
        zq_q = d;
    end

    // DATA LATENCY
    // An isolated falling and rising edge through the preamplifier with Vref at the middle of the levels.
    function automatic real measure_latency();
        real level;
        real y;
        real y_last;
        real mid;
        real crossing[2];
        int  found;
        u_scratch_channel.setup(p, dt, 1, tx.pad_high);
        u_scratch_preamp.setup(p, dt);
        level = (tx.pad_high + tx.pad_low) / 2;
        mid = (u_scratch_preamp.dc(tx.pad_high - level) + u_scratch_preamp.dc(tx.pad_low - level)) / 2;
        u_scratch_preamp.settle(0, tx.pad_high - level);
        u_scratch_channel.victim(0, 0, 0.0, 1.0);
        u_scratch_channel.victim(0, 1, 3e-9, 1.0);
        found = 0;
        y_last = u_scratch_preamp.dc(tx.pad_high - level);
        for (int m = 0; m < int'(6e-9 / dt); m++) begin
            y = u_scratch_preamp.step(0, u_scratch_channel.take(0) - level);
            if (found < 2 && ((found == 0 && y < mid && y_last >= mid) || (found == 1 && y > mid && y_last <= mid))) begin
                crossing[found] = (m - 1 + (y_last - mid) / (y_last - y)) * dt - (found == 1 ? 3e-9 : 0.0);
                found++;
            end
            y_last = y;
        end
        if (found < 2) $fatal(1, "slice_model: no mid crossing of an isolated edge at the preamplifier output");
        return (crossing[0] + crossing[1]) / 2 + u_scratch_preamp.delay;
    endfunction

    // MARGIN
    function automatic void margin_start();
        capture_dq.delete();
        capture_odd.delete();
        capture_time.delete();
        capture_threshold.delete();
        capture_start = $realtime * 1e-12;
        capturing = 1;
        margins_ready = 0;
    endfunction

    function automatic void capture_stop();
        if (!capturing) return;
        capturing = 0;
        for (int k = 0; k < DQ; k++) advance(k, last_capture + 2 * ui);
    endfunction

    // The margins are worked out as soon as the capture ends, while its waveform is still held.
    function automatic void margin_stop();
        if (!capturing) return;
        capture_stop();
        for (int k = 0; k < DQ; k++)
            for (int odd = 0; odd < 2; odd++)
                margin_of[k][odd] = sampler_margin(k, odd[0], 7.03, 1e-3, 2e-12, compared_of[k][odd],
                                                   height_of[k][odd], setup_of[k][odd], hold_of[k][odd]);
        margins_ready = 1;
    endfunction

    // Worst voltage margin (pad-referred) over the given decisions of DQ k, every sampling
    // instant moved by shift.
    function automatic real worst_margin(int k, real times[$], real thresholds[$], bit expected[$], real shift);
        real worst;
        real v;
        worst = 1e9;
        foreach (times[i]) begin
            v = sampled(k, times[i] + shift) - thresholds[i];
            if (!expected[i]) v = -v;
            if (v < worst) worst = v;
        end
        return worst / u_preamp.gain;
    endfunction

    // data decisions of one sampler over the capture, each with the bit sent in its slot
    function automatic void captured(int k, bit odd, ref real times[$], ref real thresholds[$], ref bit expected[$]);
        int slot;
        foreach (capture_time[i]) begin
            if (capture_dq[i] != k || capture_odd[i] != odd) continue;
            slot = int'($floor((capture_time[i] - data_latency - origin) / ui));
            if (slot < 0 || !data_slot[slot % SLOTS]) continue;
            times.push_back(capture_time[i]);
            thresholds.push_back(capture_threshold[i]);
            expected.push_back(sent[k][slot % SLOTS]);
        end
    endfunction

    // Lowest one and highest zero at the sampler input over the capture, at the trained instant.
    function automatic void eye_levels(int k, bit odd, output real lowest_one, output real highest_zero,
                                       output real threshold, output int compared);
        real times[$];
        real thresholds[$];
        bit  expected[$];
        real v;
        if (capturing) $fatal(1, "slice_model: eye_levels while the capture runs");
        captured(k, odd, times, thresholds, expected);
        compared = times.size();
        lowest_one = 1e9;
        highest_zero = -1e9;
        threshold = compared > 0 ? thresholds[0] : 0.0;
        foreach (times[i]) begin
            v = sampled(k, times[i]);
            if (expected[i] && v < lowest_one) lowest_one = v;
            if (!expected[i] && v > highest_zero) highest_zero = v;
            if (thresholds[i] != threshold) $fatal(1, "slice_model: the threshold moved during the capture");
        end
    endfunction

    // Sampling margin of one sampler in UI: twice the smaller of setup and hold, after the
    // noise (q noise) and jitter (q jitter) allowances.
    function automatic real sampler_margin(int k, bit odd, real q, real noise, real jitter,
                                           output int compared, output real height,
                                           output real setup, output real hold);
        real times[$];
        real thresholds[$];
        bit  expected[$];
        real step;
        real edge_early;
        real edge_late;
        real previous;
        real current;
        real floor_level;

        captured(k, odd, times, thresholds, expected);
        compared = times.size();
        height = 0;
        setup = 0;
        hold = 0;
        if (compared == 0) return -1.0;

        step = 0.5e-12;
        floor_level = q * noise;
        height = worst_margin(k, times, thresholds, expected, 0.0);
        if (height < floor_level) begin
            setup = -q * jitter;
            hold = -q * jitter;
            return -2 * q * jitter / ui;
        end

        previous = height;
        edge_early = -ui;
        for (real s = -step; s > -ui; s -= step) begin
            current = worst_margin(k, times, thresholds, expected, s);
            if (current < floor_level) begin
                edge_early = s + step * (previous - floor_level) / (previous - current);
                break;
            end
            previous = current;
        end
        previous = height;
        edge_late = ui;
        for (real s = step; s < ui; s += step) begin
            current = worst_margin(k, times, thresholds, expected, s);
            if (current < floor_level) begin
                edge_late = s - step * (previous - floor_level) / (previous - current);
                break;
            end
            previous = current;
        end
        setup = -edge_early - q * jitter;
        hold = edge_late - q * jitter;
        return 2 * (setup < hold ? setup : hold) / ui;
    endfunction

    function automatic real margin_report(output int worst_dq, output bit worst_odd,
                                          output int compared_least, output real height_least);
        real worst;
        margin_stop();
        if (!margins_ready) $fatal(1, "slice_model: margin_report without a capture");
        worst = 1e9;
        compared_least = 1 << 30;
        height_least = 1e9;
        worst_dq = 0;
        worst_odd = 0;
        for (int k = 0; k < DQ; k++) begin
            for (int odd = 0; odd < 2; odd++) begin
                $display("margin dq %0d %s: %.4f UI, setup %.1f ps, hold %.1f ps, eye %.2f mV at the pad, %0d bits",
                         k, odd ? "odd" : "even", margin_of[k][odd], setup_of[k][odd] * 1e12,
                         hold_of[k][odd] * 1e12, height_of[k][odd] * 1e3, compared_of[k][odd]);
                if (margin_of[k][odd] < worst) begin
                    worst = margin_of[k][odd];
                    worst_dq = k;
                    worst_odd = odd[0];
                end
                if (compared_of[k][odd] < compared_least) compared_least = compared_of[k][odd];
                if (height_of[k][odd] < height_least) height_least = height_of[k][odd];
            end
        end
        return worst;
    endfunction

    // WAVEFORM
    // Differential preamplifier output of a victim (line 1) between two neighbours, at a 1 ps step.
    task automatic render_wave(string file, string victim, string neighbour_a, string neighbour_b,
                               real launch_victim, real launch_a, real launch_b,
                               int zq_down, int zq_up, int code, real stop);
        real        step;
        string      bits[3];
        real        launch[3];
        int         next_bit[3];
        bit         previous[3];
        real        scale;
        real        level;
        real        x;
        int         fd;

        step = 1e-12;
        u_scratch_channel.setup(p, step, 3, tx.pad_high);
        u_scratch_preamp.setup(p, step);
        bits[0] = neighbour_a;
        bits[1] = victim;
        bits[2] = neighbour_b;
        launch[0] = launch_a;
        launch[1] = launch_victim;
        launch[2] = launch_b;
        for (int i = 0; i < 3; i++) begin
            next_bit[i] = 0;
            previous[i] = 1;
            for (int n = 0; n < bits[i].len(); n++)
                if (bits[i].getc(n) != "0" && bits[i].getc(n) != "1")
                    $fatal(1, "render_wave: bit %0d of line %0d is not 0 or 1", n, i);
        end
        scale = tx.swing_scale(zq_down, zq_up);
        level = u_vref.tap[code];
        u_scratch_preamp.settle(1, tx.pad_high - level + pre_offset[0]);

        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "render_wave: cannot write %s", file);
        $fdisplay(fd, "time outp_outn");
        for (longint m = 0; m * step <= stop; m++) begin
            // bits are launched two nanoseconds ahead of the point being taken
            for (int i = 0; i < 3; i++)
                while (next_bit[i] < bits[i].len() && launch[i] + next_bit[i] * ui < (m + 2000) * step) begin
                    bit b;
                    b = bits[i].getc(next_bit[i]) == "1";
                    if (b != previous[i]) u_scratch_channel.transition(i, b, launch[i] + next_bit[i] * ui, scale);
                    previous[i] = b;
                    next_bit[i]++;
                end
            x = u_scratch_channel.take(1) - level + pre_offset[0];
            void'(u_scratch_channel.take(0));
            void'(u_scratch_channel.take(2));
            $fdisplay(fd, "%.6e %.6e", m * step + u_scratch_preamp.delay, u_scratch_preamp.step(1, x));
        end
        $fclose(fd);
    endtask

endmodule
