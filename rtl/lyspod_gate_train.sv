// Places the strobe gate opening in the middle of the static preamble.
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

    typedef enum logic [2:0] {IDLE, REQUEST, RECEIVE, CORRELATE, EVALUATE} state_t;

    localparam int SHIFTS = 33;        // offsets 0..32 of the first sent word in 48 decisions
    localparam int CANDIDATES = 32;    // delay codes 128, 120, 136, ... 0, 248

    state_t     state;
    logic       sweeping;              // 0: looking for a clean delay, 1: stepping the gate down
    logic [4:0] candidate;
    logic [5:0] shift;
    logic [7:0] candidate_delay;

    logic [47:0] raw       [DQ];       // shifted down one decision a cycle while correlating
    logic [15:0] first_sent [DQ];
    logic [DQ-1:0] raw_ok;
    logic [DQ-1:0] matched;
    logic [5:0]  lambda    [DQ];       // decision index of the first burst bit
    logic [DQ-1:0] found;
    logic [7:0]  found_delay [DQ];

    // latencies one and two gate steps above the current one
    logic        above_valid, above2_valid;
    logic [5:0]  above     [DQ];
    logic [5:0]  above2    [DQ];

    logic        all_matched;
    logic        flat;
    logic [5:0]  first_latency;

    // CANDIDATE DELAY
    assign candidate_delay = candidate[0] ? 8'(9'd128 - {6'(candidate) + 6'd1, 2'b00})
                                          : 8'(9'd128 + {candidate, 2'b00});

    for (genvar k = 0; k < DQ; k++) begin : g_delay
        assign delay_trial[8*k +: 8] = found[k] ? found_delay[k] : candidate_delay;
    end

    assign burst_go = state == REQUEST;

    // STEP RESULT
    always_comb begin
        all_matched = 1'b1;
        flat = above_valid && above2_valid;
        first_latency = '0;
        for (int k = DQ - 1; k >= 0; k--) begin
            if (found[k]) begin
                if (!matched[k]) all_matched = 1'b0;
                if (lambda[k] != above[k] || above[k] != above2[k]) flat = 1'b0;
                first_latency = lambda[k];
            end
        end
        flat = flat && all_matched;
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
    end

    // SEQUENCE
    // First a delay code that receives cleanly is found for every DQ with the gate open early. Then the
    // gate steps down from 63 and the latency grows while the opening moves up the toggling preamble.
    // A gate opened in a high phase still passes a late rising edge, so the latency can stay flat for
    // two steps there, but three equal latencies in a row only happen at the static preamble. The lowest
    // of the three is taken, two to three UI before the first toggling edge for either resting level.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            sweeping      <= 1'b0;
            candidate     <= '0;
            shift         <= '0;
            gate_trial    <= '0;
            active        <= 1'b0;
            found         <= '0;
            above_valid   <= 1'b0;
            above2_valid  <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            gate_write    <= 1'b0;
            gate_new      <= '0;
            latency_write <= 1'b0;
            latency_new   <= '0;
            for (int k = 0; k < DQ; k++) begin
                found_delay[k] <= '0;
                above[k]       <= '0;
                above2[k]      <= '0;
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
                    gate_trial   <= '0;
                    found        <= '0;
                    above_valid  <= 1'b0;
                    above2_valid <= 1'b0;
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

                EVALUATE: begin
                    state <= REQUEST;
                    if (!sweeping) begin
                        for (int k = 0; k < DQ; k++) begin
                            if (!found[k] && matched[k]) begin
                                found[k]       <= 1'b1;
                                found_delay[k] <= candidate_delay;
                            end
                        end
                        if ((found | matched) == '1 || candidate == 5'(CANDIDATES - 1)) begin
                            if ((found | matched) == '0) begin
                                state  <= IDLE;
                                active <= 1'b0;
                                done   <= 1'b1;
                                fail   <= 1'b1;
                            end else begin
                                sweeping   <= 1'b1;
                                gate_trial <= 6'd63;
                            end
                        end else begin
                            candidate <= candidate + 1'b1;
                        end
                    end else if (flat) begin
                        state         <= IDLE;
                        active        <= 1'b0;
                        done          <= 1'b1;
                        fail          <= 1'b0;
                        gate_write    <= 1'b1;
                        gate_new      <= gate_trial;
                        latency_write <= latency_auto;
                        latency_new   <= first_latency;
                    end else if (gate_trial == '0) begin
                        state  <= IDLE;
                        active <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                    end else begin
                        gate_trial   <= gate_trial - 1'b1;
                        above_valid  <= all_matched;
                        above2_valid <= above_valid;
                        for (int k = 0; k < DQ; k++) begin
                            above[k]  <= lambda[k];
                            above2[k] <= above[k];
                        end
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
