// PRBS7 source (x^7 + x^6 + 1) giving 16 bits per word clock, bit 0 first in time.
module prbs7 (
    input  logic        clk,      // 500 MHz word clock
    input  logic        rst_n,
    input  logic        en,
    input  logic        freeze,
    input  logic [6:0]  seed,
    output logic [15:0] word
);

    // history[k] is the bit sent k+1 places before the next one
    logic [6:0]  history;
    logic [6:0]  history_next;
    logic [15:0] word_next;
    logic [6:0]  seed_safe;
    logic [22:0] stream;  // stream[i] is bit i-7 of the next word, oldest first

    // an all-zero seed would lock the register
    assign seed_safe = (seed == 7'd0) ? 7'h7f : seed;

    // NEXT WORD
    for (genvar i = 0; i < 7; i++) begin : g_past
        assign stream[i] = history[6 - i];
        assign history_next[i] = stream[22 - i];
    end
    for (genvar i = 7; i < 23; i++) begin : g_step
        assign stream[i] = stream[i - 6] ^ stream[i - 7];
    end
    assign word_next = stream[22:7];

    // STATE
    // The idle word is all ones, so the POD driver stays released while disabled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= seed_safe;
            word    <= '1;
        end else if (!en) begin
            history <= seed_safe;
            word    <= '1;
        end else if (!freeze) begin
            history <= history_next;
            word    <= word_next;
        end
    end

endmodule
