// Finds a strobe delay and a bit latency for every DQ, then places the strobe gate opening in the static preamble.
//
// The eight DQ share one decision path, which their records in lyspod_ring pass in turn. After each burst
// the path is applied for eight cycles, once to every DQ.
module lyspod_gate_train #(
    parameter int               DQ    = 8,
    parameter logic [7*DQ-1:0]  SEEDS = '1     // DQ k's PRBS7 seed at [7k +: 7]
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              latency_auto,   // also set the latency target and offsets from the placed gate
    // BURSTS OF THREE WORDS
    output logic              burst_go,
    input  logic              burst_started,
    input  logic              burst_finished,
    // RECEIVED BURST, TAKEN WITH NO DECISION DROPPED
    input  logic [DQ-1:0]     burst_complete, // no word of the burst is missing
    input  logic              sent_step,      // the sent sequences moved on by one word
    input  logic [DQ*16-1:0]  third_word,     // each FIFO's entry 2, the third word of the burst
    // CODES UNDER TEST
    output logic              active,
    output logic              searching,      // delay_trial applies to every DQ, else the delay codes
    output logic [5:0]        gate_trial,
    output logic [7:0]        delay_trial,
    // RESULT
    output logic              done,
    output logic              fail,
    output logic              gate_write,
    output logic [5:0]        gate_new,
    output logic              latency_write,
    output logic [5:0]        latency_new,
    output logic [DQ-1:0]     offset_write,   // the DQ's latency offset against latency_new
    output logic [1:0]        offset_new,
    output logic [DQ-1:0]     delay_write,    // the DQ's usable delay, written before the gate steps
    output logic [7:0]        delay_new,
    // RECORDS IN THE RING
    input  logic [$clog2(DQ)-1:0] phase,      // DQ whose record is at place 0
    input  logic [39:0]       here,           // that record
    output logic [39:0]       updated         // the record after its decision
);

    localparam int PLACE = $clog2(DQ);
    localparam int LAST_SHIFT = 32;    // the first burst bit lies 0 to 32 decisions into the burst
    localparam int CANDIDATES = 64;    // delay codes 0, 4, ... 252
    localparam int LEAST_RUN = 3;      // passing candidates in a row that make a usable delay

    typedef enum logic [2:0] {CLEAR, IDLE, REQUEST, RECEIVE, ALIGN, CORRELATE, NEXT, CHOOSE} state_t;

    typedef struct packed {
        logic [7:0] spare;
        logic       chosen;            // the lowest complete run has ended, later runs are not taken
        logic [5:0] latency;           // decision index of the first burst bit in the trial's first burst
        logic       passed;
        logic       found;             // a usable delay was found
        logic [6:0] best;              // half its delay code
        logic       in_run;
        logic [5:0] run_start;
        logic [5:0] previous;          // latency of the running candidate run, then of the gate step above
        logic       best_current;      // the running candidate run is the best one
        logic       above_ok;          // passed at the gate step above
        logic       above_flat;        // and that step was flat with the one above it
    } record_t;

    (* fsm_encoding = "none" *) state_t          state;
    logic [PLACE-1:0] left;            // cycles left in a pass over the ring
    logic             sweeping;        // 0: delay search, 1: stepping the gate down
    logic             second;          // second burst of the trial
    logic [5:0]       trial;           // candidate delay / 4 in the search, gate step in the sweep
    logic [5:0]       candidate;
    logic [PLACE:0]   found_count;
    logic [PLACE:0]   flat_count;
    logic [5:0]       least_latency;   // lowest latency over the flat DQ at this step
    record_t          record;          // the record at place 0
    record_t          next_record;

    assign burst_go = state == REQUEST;

    // The gate is placed at the step where at least half of the DQ that took part are flat. The step and
    // the lowest latency of the flat DQ stay in trial and least_latency, which give the results.
    logic placed;
    assign placed = flat_count != '0 && {flat_count, 1'b0} >= {1'b0, found_count};
    assign candidate = trial;
    assign gate_trial = sweeping ? trial : '0;
    assign gate_new = trial;
    assign latency_new = least_latency - 6'd1;
    assign searching = active && !sweeping;
    assign delay_trial = {candidate, 2'b00};
    assign record = here;
    assign updated = next_record;

    // BIT INDEX
    // Word 2 of the burst lies wholly inside the data for any decision index of the first burst bit up to
    // 32, and it is the last word sent. Its first seven bits as received give their place in the PRBS7
    // period. The place of the word as sent is the DQ's seed's place plus the bits sent before it, and the
    // index is how far the received word lies before the sent one. The word must also continue as PRBS7
    // does, so that a bit error does not pass.
    function automatic logic [6:0] step(input logic [6:0] window);
        return {window[0] ^ window[1], window[6:1]};
    endfunction

    function automatic logic [7*128-1:0] place_table();
        logic [6:0] window;
        place_table = '0;
        window = 7'h7f;
        for (int i = 0; i < 127; i++) begin
            place_table[7*window +: 7] = 7'(i);
            window = step(window);
        end
    endfunction

    localparam logic [7*128-1:0] PLACE_OF = place_table();

    // The place of the seven bits before each DQ's first word (the seed's bit 6 is sent first).
    function automatic logic [7*DQ-1:0] seed_places();
        logic [6:0] seed, window;
        for (int k = 0; k < DQ; k++) begin
            seed = SEEDS[7*k +: 7];
            if (seed == 7'd0) seed = 7'h7f;
            for (int i = 0; i < 7; i++) window[i] = seed[6 - i];
            seed_places[7*k +: 7] = PLACE_OF[7*window +: 7];
        end
    endfunction

    localparam logic [7*DQ-1:0] SEED_PLACE = seed_places();

    logic [6:0]  sent_place;           // place of the last sent word after its seed's, modulo 127
    logic [15:0] third;
    logic [6:0]  third_place;
    logic [6:0]  lag;                  // bits the received third word lies before the sent one
    logic        prbs;
    logic        hit;
    logic [5:0]  index;

    always_ff @(posedge clk) begin
        if (!rst_n)         sent_place <= 7'd7;
        else if (sent_step) sent_place <= (sent_place >= 7'd111) ? sent_place - 7'd111 : sent_place + 7'd16;
    end

    assign third = third_word[16*phase +: 16];
    assign third_place = PLACE_OF[7*third[6:0] +: 7];

    always_comb begin
        logic [8:0] sum;
        prbs = third[6:0] != '0;
        for (int i = 7; i < 16; i++) prbs = prbs && third[i] == (third[i - 7] ^ third[i - 6]);
        sum = 9'(SEED_PLACE[7*phase +: 7]) + 9'(sent_place) + 9'd127 - 9'(third_place);
        if (sum >= 9'd254)      sum = sum - 9'd254;
        else if (sum >= 9'd127) sum = sum - 9'd127;
        lag = 7'(sum);
    end

    assign hit = burst_complete[phase] && prbs && lag <= 7'(LAST_SHIFT);
    assign index = 6'(lag);

    // DECISION PATH
    // Each DQ keeps its lowest complete run of passing candidates: the shortest strobe delay, which drifts
    // least. A run that starts at candidate 0 may be cut by the end of the line and is passed over, and a
    // run still open at the top is kept only when no complete run came before it. A candidate passes when
    // both bursts give one latency. With the gate at step 0 a delay that moves a preamble edge across the
    // opening moves that latency by two inside one eye, so a run ends on a failing candidate or on a change
    // by an odd number, which is the next eye. The first passing code can sit on the edge of the eye, where
    // the latency moves by one from burst to burst with the pattern, so a single pass is not enough. The
    // middle of candidates s to c is delay code 2 (s + c). In the gate steps a DQ is flat when its latency
    // held over this and the two steps above. At the placed step each DQ's latency offset is its latency
    // less the lowest of the flat DQ, plus one, so that read training can still move any DQ one UI up.
    logic       passed;
    logic       extend;
    logic [5:0] start_next;
    logic [6:0] middle;
    logic       flat;
    logic [5:0] spread;
    logic [1:0] offset;
    logic       lower;

    assign passed = record.passed && hit && index == record.latency;
    assign extend = record.in_run && record.latency[0] == record.previous[0];
    assign start_next = extend ? record.run_start : candidate;
    assign middle = 7'(start_next) + 7'(candidate);
    assign flat = record.found && passed && record.above_ok && record.above_flat && record.latency == record.previous;
    assign lower = record.latency < least_latency;
    assign spread = record.latency - least_latency;
    assign offset = lower ? 2'd0 : (spread > 6'd2) ? 2'd3 : 2'(spread) + 2'd1;
    assign offset_new = record.found ? offset : 2'd1;

    always_comb begin
        next_record = record;
        if (state == CLEAR) begin
            next_record = '0;
        end else if (state == CORRELATE && !second) begin
            next_record.passed  = hit;
            next_record.latency = index;
        end else if (state == CORRELATE && !sweeping) begin
            if (passed) begin
                next_record.in_run    = 1'b1;
                next_record.run_start = start_next;
                next_record.previous  = record.latency;
                if (!record.chosen && start_next > 6'd1 && candidate - start_next >= 6'(LEAST_RUN - 1)) begin
                    next_record.found        = 1'b1;
                    next_record.best         = middle;
                    next_record.best_current = 1'b1;
                end else if (!extend) begin
                    next_record.chosen       = record.chosen || record.best_current;
                    next_record.best_current = 1'b0;
                end
            end else begin
                next_record.in_run       = 1'b0;
                next_record.chosen       = record.chosen || record.best_current;
                next_record.best_current = 1'b0;
            end
        end else if (state == CORRELATE) begin
            next_record.above_flat = record.found && passed && record.above_ok && record.latency == record.previous;
            next_record.above_ok   = record.found && passed;
            next_record.previous   = record.latency;
        end else if (state == CHOOSE) begin
            next_record.above_ok   = 1'b0;
            next_record.above_flat = 1'b0;
        end
    end

    for (genvar k = 0; k < DQ; k++) begin : g_write
        assign delay_write[k]  = state == CHOOSE && !sweeping && phase == PLACE'(k) && record.found;
        assign offset_write[k] = state == CHOOSE && sweeping && phase == PLACE'(k) && latency_auto;
    end
    assign delay_new = {record.best, 1'b0};

    // SEQUENCE
    // Then the gate steps down from 63. While the opening moves up the toggling preamble the latency
    // grows by two every two steps, and a gate opened in a high phase still passes a late rising edge,
    // so it stays flat for one step there before the static preamble. Three equal latencies in a row
    // on at least half the DQ mark the top of the flat stretch, and the lowest of the three is taken.
    // A DQ whose latency moved by one in one burst only delays the mark on that DQ. Each DQ's usable
    // delay is written to its delay code before the gate steps, which run on those codes.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= CLEAR;
            left          <= PLACE'(DQ - 1);
            active        <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            gate_write    <= 1'b0;
            latency_write <= 1'b0;
        end else begin
            done          <= 1'b0;
            gate_write    <= 1'b0;
            latency_write <= 1'b0;
            if (state == CLEAR || state == CORRELATE || state == CHOOSE) left <= left - 1'b1;
            case (state)
                CLEAR: if (left == '0 && active) state <= REQUEST;
                       else if (left == '0)      state <= IDLE;
                IDLE: if (start) begin
                    state  <= CLEAR;
                    left   <= PLACE'(DQ - 1);
                    active <= 1'b1;
                end
                REQUEST: if (burst_started) state <= RECEIVE;
                RECEIVE: if (burst_finished) state <= ALIGN;
                // The pass starts with DQ 0, so the first flat DQ it meets is the lowest.
                ALIGN: if (phase == PLACE'(DQ - 1)) begin
                    state <= CORRELATE;
                    left  <= PLACE'(DQ - 1);
                end
                CORRELATE: if (left == '0 && second) state <= NEXT;
                           else if (left == '0)      state <= REQUEST;
                NEXT: begin
                    state <= REQUEST;
                    left  <= PLACE'(DQ - 1);
                    if (!sweeping) begin
                        if (candidate == 6'(CANDIDATES - 1)) state <= CHOOSE;
                    end else if (placed) begin
                        state <= CHOOSE;
                    end else if (trial == '0) begin
                        state  <= IDLE;
                        active <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                    end
                end
                // After the search the pass writes the delays, after the placed step the offsets.
                CHOOSE: if (left == '0 && sweeping) begin
                    state         <= IDLE;
                    active        <= 1'b0;
                    done          <= 1'b1;
                    fail          <= 1'b0;
                    gate_write    <= 1'b1;
                    latency_write <= latency_auto;
                end else if (left == '0) begin
                    state <= REQUEST;
                    if (found_count == '0 && !record.found) begin
                        state  <= IDLE;
                        active <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase

            if (abort && active) begin
                state  <= IDLE;
                active <= 1'b0;
            end
        end
    end

    always_ff @(posedge clk) begin
        case (state)
            CLEAR: begin
                sweeping      <= 1'b0;
                trial         <= '0;
                second        <= 1'b0;
            end
            REQUEST: begin
                found_count <= '0;
                flat_count  <= '0;
            end
            CORRELATE: begin
                if (left == '0) second <= !second;
                if (second && sweeping) begin
                    found_count <= found_count + (PLACE + 1)'(record.found);
                    if (flat) flat_count <= flat_count + 1'b1;
                    if (flat && (flat_count == '0 || lower)) least_latency <= record.latency;
                end
            end
            NEXT: if (!sweeping) begin
                trial <= trial + 1'b1;
            end else if (!placed) begin
                trial <= trial - 1'b1;
            end
            CHOOSE: if (!sweeping) begin
                found_count <= found_count + (PLACE + 1)'(record.found);
                if (left == '0) begin
                    sweeping   <= 1'b1;
                    trial      <= 6'd63;
                end
            end
            default: ;
        endcase
    end

endmodule
