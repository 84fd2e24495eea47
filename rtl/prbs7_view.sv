// The word of a PRBS7 sequence at a fixed bit offset from another one with the same word head.
//
// Every seed of the generator gives the same sequence started at another place, so the word of a
// second seed is a fixed linear function of the first one's head. SHIFT is found at elaboration.
module prbs7_view #(
    parameter logic [6:0] FROM = 7'h7f,   // seed of the sequence that head belongs to
    parameter logic [6:0] TO   = 7'h7f    // seed of the sequence whose word is wanted
) (
    input  logic [6:0]  head,      // first seven bits of the word, oldest at bit 0
    input  logic        active,    // 0 gives the idle word
    output logic [15:0] word       // bit 0 first in time
);

    // One bit later: the window of seven bits moves on by one, x^7 + x^6 + 1.
    function automatic logic [6:0] step(input logic [6:0] window);
        return {window[0] ^ window[1], window[6:1]};
    endfunction

    // The first seven bits after a seed, oldest at bit 0 (the seed's bit 6 is sent first).
    function automatic logic [6:0] window_of(input logic [6:0] start);
        logic [6:0] nonzero;
        nonzero = (start == 7'd0) ? 7'h7f : start;
        for (int i = 0; i < 7; i++) window_of[i] = nonzero[6 - i];
    endfunction

    function automatic int offset(input logic [6:0] from, input logic [6:0] to);
        logic [6:0] window;
        window = window_of(from);
        offset = 0;
        for (int i = 0; i < 127; i++) begin
            if (window == window_of(to)) return i;
            window = step(window);
        end
    endfunction

    // Column b is where head bit b lands after SHIFT steps.
    function automatic logic [48:0] jump_matrix(input int shift);
        logic [6:0] column;
        for (int b = 0; b < 7; b++) begin
            column = 7'd1 << b;
            for (int i = 0; i < shift; i++) column = step(column);
            for (int j = 0; j < 7; j++) jump_matrix[7 * j + b] = column[j];
        end
    endfunction

    localparam int SHIFT = offset(FROM, TO);
    localparam logic [48:0] JUMP = jump_matrix(SHIFT);

    logic [6:0]  moved;
    logic [15:0] bits;

    for (genvar j = 0; j < 7; j++) begin : g_jump
        assign moved[j] = ^(head & JUMP[7 * j +: 7]);
    end

    assign bits[6:0] = moved;
    for (genvar i = 7; i < 16; i++) begin : g_expand
        assign bits[i] = bits[i - 7] ^ bits[i - 6];
    end

    assign word = active ? bits : 16'hffff;

endmodule
