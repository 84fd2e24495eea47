// Splits each 16 bit word into two 8 bit half-words on the 1 GHz clock, bits 7:0 first.
module ser16to8 #(
    parameter int LANES = 1
) (
    input  logic                 clk_word,   // 500 MHz, rising edges on every other clk_fast edge
    input  logic                 clk_fast,   // 1 GHz, in phase with clk_word
    input  logic                 rst_n,
    input  logic [16*LANES-1:0]  word,       // lane l at [16l +: 16]
    output logic [8*LANES-1:0]   d,          // lane l at [8l +: 8], d[8l] is sent first
    output logic                 first_half  // d holds word[7:0]
);

    logic word_tag;
    logic word_tag_seen;
    logic new_word;

    // WORD MARKER
    always_ff @(posedge clk_word) begin
        if (!rst_n) word_tag <= 1'b0;
        else        word_tag <= ~word_tag;
    end

    always_ff @(posedge clk_fast) begin
        if (!rst_n) begin
            word_tag_seen <= 1'b0;
            first_half    <= 1'b0;
        end else begin
            word_tag_seen <= word_tag;
            first_half    <= new_word;
        end
    end

    assign new_word = word_tag != word_tag_seen;

    // HALF-WORDS
    // The lower half is taken one fast cycle after the word edge. The upper half is taken on the next word
    // edge itself, from the word that edge is about to replace, so clk_fast and clk_word are one clock
    // family and that edge is held by hold timing.
    always_ff @(posedge clk_fast) begin
        for (int l = 0; l < LANES; l++)
            d[8*l +: 8] <= new_word ? word[16*l +: 8] : word[16*l + 8 +: 8];
    end

endmodule
