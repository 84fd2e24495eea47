// Splits each 16 bit word into two 8 bit half-words on the 1 GHz clock, bits 7:0 first.
module ser16to8 (
    input  logic        clk_word,   // 500 MHz, rising edges on every other clk_fast edge
    input  logic        clk_fast,   // 1 GHz
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  d,          // d[0] is sent first
    output logic        first_half  // d holds word[7:0]
);

    logic       word_tag;
    logic       word_tag_seen;
    logic [7:0] upper;

    // WORD MARKER
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) word_tag <= 1'b0;
        else        word_tag <= ~word_tag;
    end

    // HALF-WORDS
    // A new word is taken one fast cycle after the word edge, when it has had a full fast period to settle.
    always_ff @(posedge clk_fast or negedge rst_n) begin
        if (!rst_n) begin
            word_tag_seen <= 1'b0;
            d             <= '1;
            upper         <= '1;
            first_half    <= 1'b0;
        end else begin
            word_tag_seen <= word_tag;
            if (word_tag != word_tag_seen) begin
                d          <= word[7:0];
                upper      <= word[15:8];
                first_half <= 1'b1;
            end else begin
                d          <= upper;
                first_half <= 1'b0;
            end
        end
    end

endmodule
