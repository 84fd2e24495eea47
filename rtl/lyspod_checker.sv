// Compares the received words of one DQ with the sent PRBS7 sequence at a fixed latency.
module lyspod_checker #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    // BURST
    input  logic        burst_start,    // announcement word of a burst
    input  logic [6:0]  burst_words,
    input  logic        close,          // words still missing are counted as lost
    output logic        received_all,
    output logic        done,           // every word of the burst is accounted for
    // RECEIVED WORDS
    input  logic        rx_valid,
    input  logic [15:0] rx_word,
    output logic        rx_read,
    // THE WORD TAKEN IN THIS CYCLE
    output logic        word_taken,     // rx_word is a word of the burst
    // WORD RESULT, one cycle after the word is accounted for
    output logic        event_valid,
    output logic        event_missing,
    output logic        event_first,    // the burst's first word
    output logic        event_stuck,    // sixteen equal bits, which PRBS7 never holds
    output logic [4:0]  event_errors,
    // BURST RESULT
    output logic        burst_clean,    // no bit error and no missing word so far
    output logic        burst_complete  // no missing word so far
);

    logic        primed;           // the generator shows the first word due
    logic        padding;
    logic        advance;
    logic [6:0]  remaining;         // words of the burst not yet accounted for
    logic        first;
    logic [15:0] expected;
    logic [4:0]  errors;
    logic        take;
    logic        pad;
    logic        errored;
    logic        missing;

    // EXPECTED SEQUENCE
    // The generator runs one word ahead of the checks, so expected is always the next word due.
    // The generator's idle word is never compared.
    /* verilator lint_off PINCONNECTEMPTY */
    prbs7 #(.IDLE_ONES(1'b0)) generator (
        .clk, .rst_n, .en(1'b1), .freeze(!advance), .seed(SEED), .word(expected), .head(), .active(primed)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    assign received_all = remaining == '0;
    assign take = rx_valid && !padding && !received_all;
    assign pad = padding && !received_all;
    assign advance = !primed || take || pad;
    assign rx_read = rx_valid;

    // ERROR COUNT
    // A tree of adders, each as wide as its sum, so that synthesis builds a carry-save popcount.
    logic [15:0] wrong;
    logic [1:0]  pairs [8];
    logic [2:0]  quads [4];
    logic [3:0]  octets [2];

    assign wrong = rx_word ^ expected;
    for (genvar i = 0; i < 8; i++) begin : g_pair
        assign pairs[i] = 2'(wrong[2*i]) + 2'(wrong[2*i + 1]);
    end
    for (genvar i = 0; i < 4; i++) begin : g_quad
        assign quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i + 1]);
    end
    for (genvar i = 0; i < 2; i++) begin : g_octet
        assign octets[i] = 4'(quads[2*i]) + 4'(quads[2*i + 1]);
    end
    assign errors = 5'(octets[0]) + 5'(octets[1]);

    assign word_taken = take;

    // The FIFO's memory is read in the 1 GHz period after its pointer arrived, so the result of each word
    // is held in flops for the word clock's logic that follows.
    always_ff @(posedge clk) begin
        if (!rst_n) event_valid <= 1'b0;
        else        event_valid <= take || pad;
        event_missing <= pad;
        event_first   <= first;
        event_stuck   <= rx_word == '0 || rx_word == '1;
        event_errors  <= pad ? 5'd16 : errors;
    end
    assign burst_clean   = !errored && !missing;
    assign burst_complete = !missing;
    assign done = padding && received_all;

    // BURST STATE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            padding   <= 1'b0;
            remaining <= '0;
            first     <= 1'b0;
            errored   <= 1'b0;
            missing   <= 1'b0;
        end else begin
            if (burst_start) begin
                padding   <= 1'b0;
                remaining <= burst_words;
                first     <= 1'b1;
                errored   <= 1'b0;
                missing   <= 1'b0;
            end else begin
                if (close) padding <= 1'b1;
                if (take || pad) begin
                    remaining <= remaining - 1'b1;
                    first     <= 1'b0;
                end
                if (take && wrong != '0) errored <= 1'b1;
                if (pad) missing <= 1'b1;
            end
        end
    end

endmodule
