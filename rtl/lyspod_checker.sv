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
    input  logic        rx_even_first,
    output logic        rx_read,
    // WORD RESULT
    output logic        event_valid,
    output logic        event_missing,
    output logic [6:0]  event_index,
    output logic [15:0] event_word,
    output logic [15:0] event_expected,
    output logic [4:0]  event_errors,
    output logic        event_even_first,
    // BURST RESULT
    output logic [10:0] burst_errors,
    output logic        burst_missing
);

    logic        primed;
    logic        padding;
    logic        advance;
    logic [6:0]  count;
    logic [15:0] expected;
    logic [15:0] difference;
    logic [4:0]  errors;
    logic        take;
    logic        pad;

    // EXPECTED SEQUENCE
    // The second generator runs one word ahead of the checks, so expected is always the next word due.
    prbs7 generator (
        .clk, .rst_n, .en(1'b1), .freeze(!advance), .seed(SEED), .word(expected)
    );

    assign received_all = count == burst_words;
    assign take = rx_valid && !padding && !received_all;
    assign pad = padding && !received_all;
    assign advance = !primed || take || pad;
    assign rx_read = rx_valid;
    assign difference = rx_word ^ expected;

    always_comb begin
        errors = '0;
        for (int i = 0; i < 16; i++) errors = errors + 5'(difference[i]);
    end

    // BURST STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            primed        <= 1'b0;
            padding       <= 1'b0;
            count         <= '0;
            done          <= 1'b0;
            burst_errors  <= '0;
            burst_missing <= 1'b0;
        end else begin
            primed <= 1'b1;
            if (burst_start) begin
                padding       <= 1'b0;
                count         <= '0;
                done          <= 1'b0;
                burst_errors  <= '0;
                burst_missing <= 1'b0;
            end else begin
                if (close) padding <= 1'b1;
                if (take) begin
                    count        <= count + 1'b1;
                    burst_errors <= burst_errors + 11'(errors);
                end else if (pad) begin
                    count         <= count + 1'b1;
                    burst_errors  <= burst_errors + 11'd16;
                    burst_missing <= 1'b1;
                end
                if (padding && received_all) done <= 1'b1;
            end
        end
    end

    // WORD RESULT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            event_valid      <= 1'b0;
            event_missing    <= 1'b0;
            event_index      <= '0;
            event_word       <= '0;
            event_expected   <= '0;
            event_errors     <= '0;
            event_even_first <= 1'b0;
        end else begin
            event_valid      <= take || pad;
            event_missing    <= pad;
            event_index      <= count;
            event_word       <= pad ? ~expected : rx_word;
            event_expected   <= expected;
            event_errors     <= pad ? 5'd16 : errors;
            event_even_first <= rx_even_first;
        end
    end

endmodule
