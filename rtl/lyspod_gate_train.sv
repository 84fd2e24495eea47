// Finds a strobe delay for every DQ, then places the strobe gate opening in the middle of the static preamble.
module lyspod_gate_train #(
    parameter int DQ = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              latency_auto,   // also set the latency target from the placed gate
    // BURSTS
    output logic              burst_go,
    input  logic              burst_started,
    input  logic              burst_finished,
    // RECEIVED WORDS, TAKEN WITH NO DECISION DROPPED
    input  logic [DQ-1:0]     event_valid,
    input  logic [DQ-1:0]     event_missing,
    input  logic [DQ*7-1:0]   event_index,
    input  logic [DQ*16-1:0]  event_word,
    input  logic [DQ*16-1:0]  event_expected,
    // CODES UNDER TEST
    output logic              active,
    output logic [5:0]        gate_trial,
    output logic [DQ*8-1:0]   delay_trial,
    // RESULT
    output logic              done,
    output logic              fail,
    output logic              gate_write,
    output logic [5:0]        gate_new,
    output logic              latency_write,
    output logic [5:0]        latency_new
);

    typedef enum logic [2:0] {IDLE, REQUEST, RECEIVE, CORRELATE, EVALUATE, STEP, CHOOSE} state_t;

    localparam int SHIFTS = 33;        // offsets 0..32 of the first sent word in 48 decisions
    localparam int CANDIDATES = 64;    // delay codes 0, 4, ... 252
    localparam int REPEATS = 2;        // bursts per trial, all must agree
    localparam int LEAST_RUN = 3;      // passing candidates in a row that make a usable delay
    localparam logic [7:0] MIDDLE = 8'd128;
    localparam int COUNT = $clog2(DQ + 1);

    state_t     state;
    logic       sweeping;              // 0: delay search, 1: stepping the gate down
    logic [5:0] candidate;
    logic [5:0] shift;
    logic [1:0] repeat_index;
    logic [7:0] candidate_delay;

    // ONE BURST
    logic [47:0]   raw        [DQ];    // shifted down one decision a cycle while correlating
    logic [15:0]   first_sent [DQ];
    logic [DQ-1:0] raw_ok;
    logic [DQ-1:0] matched;
    logic [5:0]    lambda     [DQ];    // decision index of the first burst bit

    // ONE TRIAL
    logic [DQ-1:0] pass;               // matched in every burst at the same index
    logic [5:0]    latency    [DQ];

    // DELAY SEARCH, in candidates
    logic [5:0]    run_start   [DQ];
    logic [6:0]    run_length  [DQ];
    logic [5:0]    run_latency [DQ];
    logic [5:0]    best_start  [DQ];
    logic [6:0]    best_length [DQ];
    logic [7:0]    best_distance [DQ];
    logic [DQ-1:0] found;
    logic [7:0]    found_delay [DQ];

    // GATE STEPS
    logic [DQ-1:0] above_ok, above2_ok;
    logic [5:0]    above      [DQ];    // latency one gate step above the current one
    logic [5:0]    above2     [DQ];    // and two steps above
    logic [DQ-1:0] flat;
    logic [COUNT-1:0] found_count;
    logic [COUNT-1:0] flat_count;
    logic [5:0]    flat_latency;

    assign burst_go = state == REQUEST;

    // DELAY
    assign candidate_delay = {candidate, 2'b00};

    for (genvar k = 0; k < DQ; k++) begin : g_delay
        assign found[k] = best_length[k] >= 7'(LEAST_RUN);
        assign found_delay[k] = 8'({best_start[k], 2'b00} + {best_length[k] - 7'd1, 1'b0});
        assign delay_trial[8*k +: 8] = (sweeping && found[k]) ? found_delay[k] : candidate_delay;
    end

    // CAPTURE AND CORRELATION
    for (genvar k = 0; k < DQ; k++) begin : g_dq
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                raw[k]        <= '0;
                first_sent[k] <= '0;
                raw_ok[k]     <= 1'b0;
                matched[k]    <= 1'b0;
                lambda[k]     <= '0;
            end else if (state == REQUEST) begin
                raw_ok[k]  <= 1'b1;
                matched[k] <= 1'b0;
                lambda[k]  <= '0;
            end else if (state == RECEIVE && event_valid[k] && event_index[7*k +: 7] < 7'd3) begin
                raw[k][16*event_index[7*k +: 2] +: 16] <= event_word[16*k +: 16];
                if (event_missing[k]) raw_ok[k] <= 1'b0;
                if (event_index[7*k +: 7] == 7'd0) first_sent[k] <= event_expected[16*k +: 16];
            end else if (state == CORRELATE) begin
                raw[k] <= raw[k] >> 1;
                if (raw_ok[k] && !matched[k] && raw[k][15:0] == first_sent[k]) begin
                    matched[k] <= 1'b1;
                    lambda[k]  <= shift;
                end
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                pass[k]    <= 1'b0;
                latency[k] <= '0;
            end else if (state == EVALUATE) begin
                pass[k]    <= matched[k] && (repeat_index == '0 || (pass[k] && lambda[k] == latency[k]));
                latency[k] <= lambda[k];
            end
        end
    end

    // PASSING RUNS
    // Each DQ keeps the run of candidates with one latency whose middle is nearest the middle of the
    // line. The first passing code can sit on the edge of the eye, where the latency moves by one from
    // burst to burst with the pattern, so a single pass is not enough.
    for (genvar k = 0; k < DQ; k++) begin : g_run
        logic       extend;
        logic [5:0] start_next;
        logic [6:0] length_next;
        logic [7:0] centre_next;
        logic [7:0] distance_next;

        assign extend        = run_length[k] != '0 && latency[k] == run_latency[k];
        assign start_next    = extend ? run_start[k] : candidate;
        assign length_next   = extend ? run_length[k] + 7'd1 : 7'd1;
        assign centre_next   = 8'({start_next, 2'b00} + {length_next - 7'd1, 1'b0});
        assign distance_next = centre_next >= MIDDLE ? centre_next - MIDDLE : MIDDLE - centre_next;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                run_start[k]     <= '0;
                run_length[k]    <= '0;
                run_latency[k]   <= '0;
                best_start[k]    <= '0;
                best_length[k]   <= '0;
                best_distance[k] <= '1;
            end else if (state == IDLE && start) begin
                run_length[k]    <= '0;
                best_length[k]   <= '0;
                best_distance[k] <= '1;
            end else if (state == STEP && !sweeping) begin
                if (pass[k]) begin
                    run_start[k]   <= start_next;
                    run_length[k]  <= length_next;
                    run_latency[k] <= latency[k];
                    if (length_next >= 7'(LEAST_RUN)
                        && ((found[k] && best_start[k] == start_next) || distance_next < best_distance[k])) begin
                        best_start[k]    <= start_next;
                        best_length[k]   <= length_next;
                        best_distance[k] <= distance_next;
                    end
                end else begin
                    run_length[k] <= '0;
                end
            end
        end
    end

    // FLAT LATENCY
    // A DQ is flat when its latency held over this and the two steps above. The lowest DQ that is
    // flat gives the latency target.
    always_comb begin
        found_count  = '0;
        flat_count   = '0;
        flat_latency = '0;
        for (int k = DQ - 1; k >= 0; k--) begin
            flat[k] = found[k] && pass[k] && above_ok[k] && above2_ok[k]
                      && latency[k] == above[k] && above[k] == above2[k];
            found_count = found_count + COUNT'(found[k]);
            flat_count = flat_count + COUNT'(flat[k]);
            if (flat[k]) flat_latency = latency[k];
        end
    end

    // SEQUENCE
    // Then the gate steps down from 63. While the opening moves up the toggling preamble the latency
    // grows by two every two steps, and a gate opened in a high phase still passes a late rising edge,
    // so it stays flat for one step there before the static preamble. Three equal latencies in a row
    // on at least half the DQ mark the top of the flat stretch, and the lowest of the three is taken.
    // A DQ whose latency moved by one in one burst only delays the mark on that DQ.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            sweeping      <= 1'b0;
            candidate     <= '0;
            shift         <= '0;
            repeat_index  <= '0;
            gate_trial    <= '0;
            active        <= 1'b0;
            above_ok      <= '0;
            above2_ok     <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
            gate_write    <= 1'b0;
            gate_new      <= '0;
            latency_write <= 1'b0;
            latency_new   <= '0;
            for (int k = 0; k < DQ; k++) begin
                above[k]  <= '0;
                above2[k] <= '0;
            end
        end else begin
            done          <= 1'b0;
            gate_write    <= 1'b0;
            latency_write <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state        <= REQUEST;
                    active       <= 1'b1;
                    sweeping     <= 1'b0;
                    candidate    <= '0;
                    repeat_index <= '0;
                    gate_trial   <= '0;
                    above_ok     <= '0;
                    above2_ok    <= '0;
                end

                REQUEST: if (burst_started) state <= RECEIVE;

                RECEIVE: if (burst_finished) begin
                    state <= CORRELATE;
                    shift <= '0;
                end

                CORRELATE: begin
                    if (shift == 6'(SHIFTS - 1)) state <= EVALUATE;
                    shift <= shift + 1'b1;
                end

                EVALUATE: if (repeat_index == 2'(REPEATS - 1)) begin
                    state        <= STEP;
                    repeat_index <= '0;
                end else begin
                    state        <= REQUEST;
                    repeat_index <= repeat_index + 1'b1;
                end

                STEP: begin
                    state <= REQUEST;
                    if (!sweeping) begin
                        if (candidate == 6'(CANDIDATES - 1)) state <= CHOOSE;
                        candidate <= candidate + 1'b1;
                    end else if (flat_count != '0 && {flat_count, 1'b0} >= {1'b0, found_count}) begin
                        state         <= IDLE;
                        active        <= 1'b0;
                        done          <= 1'b1;
                        fail          <= 1'b0;
                        gate_write    <= 1'b1;
                        gate_new      <= gate_trial;
                        latency_write <= latency_auto;
                        latency_new   <= flat_latency;
                    end else if (gate_trial == '0) begin
                        state  <= IDLE;
                        active <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                    end else begin
                        gate_trial <= gate_trial - 1'b1;
                        above_ok   <= pass & found;
                        above2_ok  <= above_ok;
                        for (int k = 0; k < DQ; k++) begin
                            above[k]  <= latency[k];
                            above2[k] <= above[k];
                        end
                    end
                end

                CHOOSE: begin
                    if (found == '0) begin
                        state  <= IDLE;
                        active <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                    end else begin
                        state      <= REQUEST;
                        sweeping   <= 1'b1;
                        gate_trial <= 6'd63;
                    end
                end

                default: state <= IDLE;
            endcase

            if (abort && state != IDLE) begin
                state  <= IDLE;
                active <= 1'b0;
            end
        end
    end

endmodule
