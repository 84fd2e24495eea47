// PRBS7 source (x^7 + x^6 + 1) giving 16 bits per word clock, bit 0 first in time.
module prbs7 #(
    parameter bit IDLE_ONES = 1'b1   // word is all ones until the first step, else the first word
) (
    input  logic        clk,      // 500 MHz word clock
    input  logic        rst_n,
    input  logic        en,
    input  logic        freeze,
    input  logic [6:0]  seed,
    output logic [15:0] word,
    output logic [6:0]  head,     // first seven bits of the sequence's present word
    output logic        active
);

    logic [6:0]  first;
    logic [6:0]  safe;
    logic [13:0] start;
    logic [22:0] bits;        // the present word and the head of the next

    // FIRST WORD
    // The seed is the seven bits before the first word, its bit 6 sent first.
    assign safe = (seed == 7'd0) ? 7'h7f : seed;
    for (genvar i = 0; i < 7; i++) begin : g_seed
        assign start[i] = safe[6 - i];
    end
    for (genvar i = 7; i < 14; i++) begin : g_first
        assign start[i] = start[i - 7] ^ start[i - 6];
    end
    assign first = start[13:7];

    assign bits[6:0] = head;
    for (genvar i = 7; i < 23; i++) begin : g_word
        assign bits[i] = bits[i - 7] ^ bits[i - 6];
    end
    assign word = (active || !IDLE_ONES) ? bits[15:0] : 16'hffff;

    // STATE
    // The word is built from its first seven bits, so only they are stored. The step that makes the
    // generator active shows the first word, which head already holds.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            head   <= first;
            active <= 1'b0;
        end else if (!en) begin
            head   <= first;
            active <= 1'b0;
        end else if (!freeze) begin
            active <= 1'b1;
            if (active) head <= bits[22:16];
        end
    end

endmodule
