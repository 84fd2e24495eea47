// Searches every sampler's offset trim for half ones with the preamplifier inputs tied to Vref.
module lyspod_offset #(
    parameter int DQ = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic [7:0]        bursts,          // bursts per measurement, 0 is taken as 1
    // BURSTS
    output logic              burst_go,
    input  logic              burst_started,
    input  logic              burst_finished,
    // RECEIVED WORDS
    input  logic [DQ-1:0]     event_valid,
    input  logic [DQ-1:0]     event_missing,
    input  logic [DQ*16-1:0]  event_word,
    input  logic [DQ-1:0]     event_even_first,
    // TRIMS
    output logic              active,          // cal asserted, trims below applied
    output logic [DQ*7-1:0]   trim_even,
    output logic [DQ*7-1:0]   trim_odd,
    output logic              done,
    output logic [DQ-1:0]     write_even,
    output logic [DQ-1:0]     write_odd,
    output logic [DQ*7-1:0]   result_even,     // valid with write_even
    output logic [DQ*7-1:0]   result_odd,
    output logic [2*DQ-1:0]   rail             // bit 2k even sampler of DQ k, 2k+1 odd
);

    typedef enum logic [2:0] {IDLE, MEASURE, WAIT_START, WAIT_FINISH, DECIDE} state_t;
    typedef enum logic [1:0] {SEARCH, CONFIRM_LOW, CONFIRM_HIGH} step_t;

    localparam int SAMPLERS = 2 * DQ;

    state_t      state;
    step_t       step;
    logic [2:0]  bit_index;
    logic [7:0]  bursts_left;
    logic [6:0]  code      [SAMPLERS];   // search result so far
    logic [6:0]  trial     [SAMPLERS];   // code on the sampler
    logic [17:0] ones      [SAMPLERS];
    logic [17:0] total     [DQ];
    logic [18:0] distance_low [SAMPLERS]; // |2 ones - total| at the found code
    logic [18:0] distance  [SAMPLERS];
    logic        more_ones [SAMPLERS];
    logic [6:0]  chosen    [SAMPLERS];

    // SAMPLER VIEW
    for (genvar k = 0; k < DQ; k++) begin : g_dq
        logic [3:0] even_ones, odd_ones;     // ones at even and odd bit positions of the word

        always_comb begin
            even_ones = '0;
            odd_ones = '0;
            for (int i = 0; i < 8; i++) begin
                even_ones = even_ones + 4'(event_word[16*k + 2*i]);
                odd_ones = odd_ones + 4'(event_word[16*k + 2*i + 1]);
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                ones[2*k]     <= '0;
                ones[2*k + 1] <= '0;
                total[k]      <= '0;
            end else if (state == MEASURE) begin
                ones[2*k]     <= '0;
                ones[2*k + 1] <= '0;
                total[k]      <= '0;
            end else if (event_valid[k] && !event_missing[k] && state == WAIT_FINISH) begin
                ones[2*k]     <= ones[2*k] + 18'(event_even_first[k] ? even_ones : odd_ones);
                ones[2*k + 1] <= ones[2*k + 1] + 18'(event_even_first[k] ? odd_ones : even_ones);
                total[k]      <= total[k] + 18'd8;
            end
        end

        assign trim_even[7*k +: 7]   = trial[2*k];
        assign trim_odd[7*k +: 7]    = trial[2*k + 1];
        assign result_even[7*k +: 7] = code[2*k];
        assign result_odd[7*k +: 7]  = code[2*k + 1];
    end

    for (genvar s = 0; s < SAMPLERS; s++) begin : g_sampler
        logic [18:0] twice_ones, all_bits;
        assign twice_ones = {ones[s], 1'b0};
        assign all_bits = {1'b0, total[s / 2]};
        assign more_ones[s] = twice_ones > all_bits;
        assign distance[s] = more_ones[s] ? twice_ones - all_bits : all_bits - twice_ones;
        assign chosen[s] = (distance[s] < distance_low[s]) ? trial[s] : code[s];
    end

    assign burst_go = state == WAIT_START;

    // SEARCH
    // Fewer ones as the code rises, so the search finds the highest code that still reads more than
    // half ones, then takes that code or the next one, whichever reads nearer half.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= SEARCH;
            bit_index   <= '0;
            bursts_left <= '0;
            active      <= 1'b0;
            done        <= 1'b0;
            write_even  <= '0;
            write_odd   <= '0;
            rail        <= '0;
            for (int s = 0; s < SAMPLERS; s++) begin
                code[s]         <= '0;
                trial[s]        <= 7'd64;
                distance_low[s] <= '0;
            end
        end else begin
            done       <= 1'b0;
            write_even <= '0;
            write_odd  <= '0;
            case (state)
                IDLE: if (start) begin
                    state     <= MEASURE;
                    step      <= SEARCH;
                    active    <= 1'b1;
                    bit_index <= 3'd6;
                    for (int s = 0; s < SAMPLERS; s++) begin
                        code[s]  <= '0;
                        trial[s] <= 7'd64;
                    end
                end

                MEASURE: begin
                    state       <= WAIT_START;
                    bursts_left <= (bursts == '0) ? 8'd1 : bursts;
                end

                WAIT_START: if (burst_started) state <= WAIT_FINISH;

                WAIT_FINISH: if (burst_finished) begin
                    bursts_left <= bursts_left - 1'b1;
                    if (bursts_left == 8'd1) state <= DECIDE;
                    else                     state <= WAIT_START;
                end

                DECIDE: begin
                    state <= MEASURE;
                    case (step)
                        SEARCH: begin
                            for (int s = 0; s < SAMPLERS; s++) begin
                                if (more_ones[s]) code[s] <= trial[s];
                            end
                            if (bit_index != '0) begin
                                bit_index <= bit_index - 1'b1;
                                for (int s = 0; s < SAMPLERS; s++) begin
                                    trial[s] <= (more_ones[s] ? trial[s] : code[s]) | (7'd1 << (bit_index - 1'b1));
                                end
                            end else begin
                                step <= CONFIRM_LOW;
                                for (int s = 0; s < SAMPLERS; s++) begin
                                    trial[s] <= more_ones[s] ? trial[s] : code[s];
                                end
                            end
                        end
                        CONFIRM_LOW: begin
                            step <= CONFIRM_HIGH;
                            for (int s = 0; s < SAMPLERS; s++) begin
                                distance_low[s] <= distance[s];
                                trial[s] <= (code[s] == 7'd127) ? code[s] : code[s] + 1'b1;
                            end
                        end
                        default: begin
                            state  <= IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
                            for (int s = 0; s < SAMPLERS; s++) begin
                                if (chosen[s] == 7'd0 || chosen[s] == 7'd127) begin
                                    rail[s] <= 1'b1;
                                end else begin
                                    rail[s] <= 1'b0;
                                    code[s] <= chosen[s];
                                end
                            end
                            for (int k = 0; k < DQ; k++) begin
                                write_even[k] <= !(chosen[2*k] == 7'd0 || chosen[2*k] == 7'd127);
                                write_odd[k]  <= !(chosen[2*k + 1] == 7'd0 || chosen[2*k + 1] == 7'd127);
                            end
                        end
                    endcase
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
