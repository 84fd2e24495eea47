// Searches the offset trim of each sampler in turn for half ones, with the preamplifier inputs tied to Vref.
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
    // WORDS TAKEN IN THIS CYCLE
    input  logic [DQ-1:0]     word_taken,
    input  logic [DQ*16-1:0]  words,
    input  logic [DQ-1:0]     even_first,      // word bit 0 comes from the even sampler
    // TRIMS
    output logic              active,          // cal asserted, trial applied to every sampler
    output logic [6:0]        trial,
    output logic              done,
    output logic              write,           // one sampler's search ended
    output logic [3:0]        sampler,         // 2k even sampler of DQ k, 2k+1 odd
    output logic [6:0]        result,          // valid with write
    output logic              railed           // valid with write: the result is 0 or 127
);

    typedef enum logic [2:0] {IDLE, MEASURE, WAIT_START, WAIT_FINISH, DECIDE} state_t;
    typedef enum logic [1:0] {SEARCH, CONFIRM_LOW, CONFIRM_HIGH} step_t;

    (* fsm_encoding = "none" *) state_t     state;
    step_t       step;
    logic [2:0]  bit_index;
    logic [7:0]  bursts_left;
    logic [6:0]  code;             // search result so far
    logic signed [18:0] balance;   // ones less zeros so far
    logic [18:0] distance_low;     // |ones - zeros| at the found code
    logic [18:0] distance;
    logic        more_ones;
    logic [6:0]  chosen;
    logic [2:0]  dq;
    logic        odd;
    logic        taken;            // a word of this sampler's DQ arrived in the last cycle
    logic [15:0] word;
    logic [7:0]  decisions;        // the sampler's eight decisions in the word
    logic [3:0]  ones_now;
    logic [3:0]  word_ones;

    // SAMPLER VIEW
    // Only the DQ of the sampler under search is counted. Its decisions sit at the even bit positions of
    // the word when the word starts with its own sampler.
    assign dq = sampler[3:1];
    assign odd = sampler[0];
    assign word = words[16*dq +: 16];

    logic [1:0] pairs [4];
    logic [2:0] quads [2];

    always_comb begin
        for (int i = 0; i < 8; i++) decisions[i] = (odd == even_first[dq]) ? word[2*i + 1] : word[2*i];
        for (int i = 0; i < 4; i++) pairs[i] = 2'(decisions[2*i]) + 2'(decisions[2*i + 1]);
        for (int i = 0; i < 2; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i + 1]);
        ones_now = 4'(quads[0]) + 4'(quads[1]);
    end

    // The word comes straight from the FIFO's memory, so its count is held in a flop first.
    always_ff @(posedge clk) begin
        if (!rst_n) taken <= 1'b0;
        else        taken <= word_taken[dq];
        word_ones <= ones_now;
    end

    always_ff @(posedge clk) begin
        if (state == MEASURE)                     balance <= '0;
        else if (taken && state == WAIT_FINISH)   balance <= balance + 19'(signed'({word_ones - 4'd4, 1'b0}));
    end

    assign more_ones = balance > 0;
    assign distance = balance[18] ? 19'(-balance) : 19'(balance);
    assign chosen = (distance < distance_low) ? trial : code;

    assign burst_go = state == WAIT_START;
    assign result = chosen;
    assign railed = chosen == 7'd0 || chosen == 7'd127;

    always_ff @(posedge clk) begin
        if (state == DECIDE && step == CONFIRM_LOW) distance_low <= distance;
    end

    // SEARCH
    // Fewer ones as the code rises, so the search finds the highest code that still reads more than
    // half ones, then takes that code or the next one, whichever reads nearer half. The trial code is
    // applied to every sampler, and only the one under search is counted.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state  <= IDLE;
            active <= 1'b0;
            done   <= 1'b0;
            write  <= 1'b0;
        end else begin
            done  <= 1'b0;
            write <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state  <= MEASURE;
                    active <= 1'b1;
                end
                MEASURE:     state <= WAIT_START;
                WAIT_START:  if (burst_started) state <= WAIT_FINISH;
                WAIT_FINISH: if (burst_finished && bursts_left == 8'd1) state <= DECIDE;
                             else if (burst_finished)                  state <= WAIT_START;
                DECIDE: begin
                    state <= MEASURE;
                    if (step == CONFIRM_HIGH) begin
                        write <= 1'b1;
                        if (sampler == 4'(2 * DQ - 1)) begin
                            state  <= IDLE;
                            active <= 1'b0;
                            done   <= 1'b1;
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

    // The result is written in the cycle after the last decision, while trial, code and distance still
    // hold it, and the next sampler starts there.
    always_ff @(posedge clk) begin
        if ((state == IDLE && start) || write) begin
            sampler   <= (state == IDLE) ? 4'd0 : sampler + 1'b1;
            step      <= SEARCH;
            bit_index <= 3'd6;
            code      <= '0;
            trial     <= 7'd64;
        end else if (state == DECIDE) begin
            case (step)
                SEARCH: begin
                    if (more_ones) code <= trial;
                    if (bit_index != '0) begin
                        bit_index <= bit_index - 1'b1;
                        trial <= (more_ones ? trial : code) | (7'd1 << (bit_index - 1'b1));
                    end else begin
                        step  <= CONFIRM_LOW;
                        trial <= more_ones ? trial : code;
                    end
                end
                CONFIRM_LOW: begin
                    step  <= CONFIRM_HIGH;
                    trial <= (code == 7'd127) ? code : code + 1'b1;
                end
                default: ;
            endcase
        end

        if (state == MEASURE) bursts_left <= (bursts == '0) ? 8'd1 : bursts;
        else if (state == WAIT_FINISH && burst_finished) bursts_left <= bursts_left - 1'b1;
    end

endmodule
