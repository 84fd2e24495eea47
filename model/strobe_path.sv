class strobe_path;

    real ui;
    real flight;
    real to_gate;
    real ser_latency;
    real gate_latency;
    real first_pulse_loss;
    real drift_code[];    // drift per C and per V of the strobe path against the data path, by delay code
    real drift_per_c[];
    real drift_per_v[];
    real tap_rise[];
    real tap_fall[];
    real dly_rise[];
    real dly_fall[];
    bit  polarity;

    // DRAM TIMING, tCK
    int  pre_static;
    int  pre_toggle;
    int  post_toggle;
    int  post_static;

    // KNOBS
    bit  released_high;   // strobe receiver output with both legs at VDD, set by its offset
    real pin_align;       // DQS leaves the DRAM with its DQ: tx_pad_delay after L
    real extra;           // bench strobe delay
    real long_idle;       // static time after which the first pulse comes out short
    real temp_offset;
    real vdd_offset;

    // SOURCE AND GATE STATE
    int  level_last;      // 0, 1, or 2 when released
    bit  burst_last;
    int  post_left;
    bit  gate_last;
    real ck_time[$];
    bit  ck_level[$];
    real gate_time[$];
    bit  gate_level[$];
    bit  ck_now;
    bit  gate_now;
    bit  ckg_now;
    real ckg_change;
    bit  short_next;

    // last burst as seen by the source and the gate, for the gate placement check
    real last_announce;   // launch of slot 0 of the announcement word
    real last_data_end;   // launch of the slot after the last data bit
    real last_gate_open;
    real last_gate_close;

    // ckg edges ready for the delay lines
    real edge_time[$];
    bit  edge_level[$];
    bit  edge_short[$];

    function new(slice_params p);
        ui = p.get("ui");
        flight = p.get("strobe_flight");
        pin_align = p.get("tx_pad_delay");
        to_gate = p.get("strobe_to_gate");
        ser_latency = p.get("ser_latency");
        gate_latency = p.get("gate_latency");
        first_pulse_loss = p.get("first_pulse_loss");
        p.read_table("strobe_tap_rise", 8, tap_rise);
        p.read_table("strobe_tap_fall", 8, tap_fall);
        p.read_table("dly_rise", 256, dly_rise);
        p.read_table("dly_fall", 256, dly_fall);
        polarity = p.get("strobe_polarity") != 0;

        pre_static = 2;
        pre_toggle = 6;
        post_toggle = 6;
        post_static = 2;
        released_high = 1;
        extra = 0;
        long_idle = 1e-9;
        drift_code = '{0.0, 1.0};
        drift_per_c = '{0.0, 0.0};
        drift_per_v = '{0.0, 0.0};
        temp_offset = 0;
        vdd_offset = 0;

        level_last = 2;
        burst_last = 0;
        post_left = 0;
        gate_last = 0;
        ck_now = 1;
        gate_now = 0;
        ckg_now = 0;
        ckg_change = 0;
        short_next = 0;
        last_announce = 0;
        last_data_end = 0;
        last_gate_open = 0;
        last_gate_close = 0;
    endfunction

    // The drift table is read only where a drift is applied, because the lane's
    // characterisation leaves out the drift runs.
    function void apply_drift(slice_params p, real temp, real vdd);
        if (temp != 0 || vdd != 0) begin
            p.read_table("drift_code", p.count("n_drift"), drift_code);
            p.read_table("drift_per_c", p.count("n_drift"), drift_per_c);
            p.read_table("drift_per_v", p.count("n_drift"), drift_per_v);
        end
        temp_offset = temp;
        vdd_offset = vdd;
    endfunction

    // Linear in code between table entries. Past the last entry the last segment is carried on,
    // because the switched delay, and so its drift, grows with the code.
    function real drift_shift(int code);
        int  i;
        real w;
        i = 0;
        while (i < drift_code.size() - 2 && code > drift_code[i + 1]) i++;
        w = (code - drift_code[i]) / (drift_code[i + 1] - drift_code[i]);
        return ((1 - w) * drift_per_c[i] + w * drift_per_c[i + 1]) * temp_offset
             + ((1 - w) * drift_per_v[i] + w * drift_per_v[i + 1]) * vdd_offset;
    endfunction

    function void check_timing();
        if (2 * (pre_static + pre_toggle) > 16)
            $fatal(1, "strobe_path: the preamble (%0d + %0d tCK) must fit in the announcement word",
                   pre_static, pre_toggle);
        ck_now = released_high;
    endfunction

    // DRAM STROBE SOURCE
    // DQS_t is high in even slots while toggling, so data bit 0 of a burst sits on a rising edge.
    function int source_level(int slot, bit announce, bit burst);
        int level;
        if (burst) return (slot % 2 == 0) ? 1 : 0;
        if (announce && slot >= 16 - 2 * (pre_static + pre_toggle))
            return (slot < 16 - 2 * pre_toggle) ? 0 : ((slot % 2 == 0) ? 1 : 0);
        if (post_left > 0) begin
            level = (2 * (post_toggle + post_static) - post_left < 2 * post_toggle) ? ((slot % 2 == 0) ? 1 : 0) : 0;
            post_left--;
            return level;
        end
        return 2;
    endfunction

    function void load_word(real launch0, bit announce, bit burst, logic [15:0] gate_bits);
        int level;
        if (burst_last && !burst) begin
            post_left = 2 * (post_toggle + post_static);
            last_data_end = launch0;
        end
        if (announce) last_announce = launch0;
        if (burst) post_left = 0;
        for (int slot = 0; slot < 16; slot++) begin
            real launch;
            launch = launch0 + slot * ui;
            level = source_level(slot, announce, burst);
            if (level != level_last) begin
                ck_time.push_back(launch + flight + pin_align + extra + to_gate);
                ck_level.push_back(level == 2 ? released_high : level[0]);
            end
            level_last = level;
            if (gate_bits[slot] != gate_last) begin
                gate_time.push_back(launch + ser_latency + gate_latency);
                gate_level.push_back(gate_bits[slot]);
                if (gate_bits[slot]) last_gate_open = launch + ser_latency + gate_latency;
                else                 last_gate_close = launch + ser_latency + gate_latency;
            end
            gate_last = gate_bits[slot];
        end
        burst_last = burst;
    endfunction

    // GATE
    // ckg = ck and gate, taken in time order up to the horizon
    function void advance(real horizon);
        real t;
        bit  ckg;
        forever begin
            real tc;
            real tg;
            tc = ck_time.size() > 0 ? ck_time[0] : 1e30;
            tg = gate_time.size() > 0 ? gate_time[0] : 1e30;
            t = tc < tg ? tc : tg;
            if (t >= horizon) break;
            if (tc < tg) begin
                void'(ck_time.pop_front());
                ck_now = ck_level.pop_front();
            end else begin
                void'(gate_time.pop_front());
                gate_now = gate_level.pop_front();
            end
            ckg = ck_now & gate_now;
            if (ckg != ckg_now) begin
                if (ckg && t - ckg_change > long_idle) short_next = 1;
                edge_time.push_back(t);
                edge_level.push_back(ckg);
                edge_short.push_back(!ckg && short_next);
                if (!ckg) short_next = 0;
                ckg_now = ckg;
                ckg_change = t;
            end
        end
    endfunction

    // SAMPLER CLOCK
    // rx_clk level made by a ckg edge, and the time that edge reaches DQ k's samplers
    function bit clock_level(bit ckg);
        return polarity ? ckg : !ckg;
    endfunction

    function real clock_time(int k, real t_gate, bit ckg, bit short_pulse, int code);
        real t;
        t = t_gate - to_gate;
        if (clock_level(ckg)) t += tap_rise[k] + dly_rise[code];
        else                  t += tap_fall[k] + dly_fall[code];
        t += drift_shift(code);
        if (short_pulse) t -= first_pulse_loss;
        return t;
    endfunction

    // Gate opening and closing of the last burst against the static preamble and postamble at
    // the gate, each as the time after the interval starts and before it ends.
    function void gate_margins(output real open_after, output real open_before,
                               output real close_after, output real close_before);
        real strobe_at;
        real pre_start;
        real post_start;
        strobe_at = flight + pin_align + extra + to_gate;
        pre_start = last_announce + (16 - 2 * (pre_static + pre_toggle)) * ui + strobe_at;
        post_start = last_data_end + 2 * post_toggle * ui + strobe_at;
        open_after = last_gate_open - pre_start;
        open_before = pre_start + 2 * pre_static * ui - last_gate_open;
        close_after = last_gate_close - post_start;
        close_before = post_start + 2 * post_static * ui - last_gate_close;
    endfunction

    function real earliest_offset();
        real a;
        a = flight + pin_align + extra + to_gate;
        return a < ser_latency + gate_latency ? a : ser_latency + gate_latency;
    endfunction

endclass
