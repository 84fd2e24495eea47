// Three-word FIFO from a sampler clock into the word clock, with Johnson pointers.
//
// The strobe and the word clock come from one source, so words arrive exactly as fast as the word clock
// reads them, and the only question is how far the read side lags. A word is written at t; its pointer
// passes a two-flop synchroniser on the 1 GHz clock by t + 3 ns at worst, and the read side takes the word
// on the next word clock edge, by t + 5 ns. The same entry is written again three words later, at t + 6 ns,
// so three entries always hold and the write side needs no full flag. The read side reads every word as
// soon as it is valid.
module lyspod_fifo #(
    parameter int WIDTH = 16
) (
    // WRITE SIDE (sampler clock, stopped between bursts)
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write_next,   // write_data is to be written on the write_clk edge after next
    input  logic [WIDTH:0]   write_data,   // one bit wider than a word
    input  logic             write_low,    // the word is write_data's low bits, else its high bits; quasi-static
    // READ SIDE (word clock, with its pointer synchroniser on the 1 GHz clock in phase with it)
    input  logic             sync_clk,
    input  logic             read_clk,
    input  logic             read_clear,   // held for at least two word clocks and in reset, empties the read side
    input  logic             read,
    output logic [WIDTH-1:0] read_data,
    output logic             read_valid,
    output logic [WIDTH-1:0] third         // entry 2, the third word since the last re-arm
);

    localparam int DEPTH = 3;

    logic [WIDTH-1:0] memory [DEPTH];
    logic [DEPTH-1:0] position;      // one-hot: the entry written next, from the write pointer
    logic [DEPTH-1:0] slot_low;      // one-hot: the entry written on this edge, from the low bits
    logic [DEPTH-1:0] slot_high;     // the same from the high bits
    logic [DEPTH-1:0] keep;          // no write on this edge, so each memory bit is one and-or gate
    logic [2:0]       write_pointer; // Johnson, six states, one bit changes a step
    logic [2:0]       write_synced;
    logic [2:0]       read_pointer;
    logic [DEPTH-1:0] read_entry;    // one-hot: the entry read next, from the read pointer

    function automatic logic [2:0] advance(input logic [2:0] pointer);
        return {pointer[1:0], ~pointer[2]};
    endfunction

    // Johnson states 000 and 111 are entry 0, 001 and 110 entry 1, 011 and 100 entry 2.
    function automatic logic [DEPTH-1:0] entry(input logic [2:0] pointer);
        logic one, two;
        one = pointer[0] ^ pointer[1];
        two = pointer[1] ^ pointer[2];
        return {two, one, !(one || two)};
    endfunction

    assign position = entry(write_pointer);

    // WRITE SIDE
    // The sampler clock leaves about 100 ps for logic at the slow corner, so the entry to write, and which
    // of write_data's bits it takes, are decided one edge ahead into one-hot flops.
    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            slot_low      <= '0;
            slot_high     <= '0;
            keep          <= '1;
            write_pointer <= '0;
        end else begin
            slot_low  <= (write_next && write_low) ? position : '0;
            slot_high <= (write_next && !write_low) ? position : '0;
            keep      <= write_next ? ~position : '1;
            if ((slot_low | slot_high) != '0) write_pointer <= advance(write_pointer);
        end
    end

    always_ff @(posedge write_clk) begin
        for (int i = 0; i < DEPTH; i++)
            memory[i] <= (write_data[WIDTH-1:0] & {WIDTH{slot_low[i]}}) | (write_data[WIDTH:1] & {WIDTH{slot_high[i]}})
                       | (memory[i] & {WIDTH{keep[i]}});
    end

    // READ SIDE
    // The re-arm clears the synchroniser while the write pointer is being reset, so no stale pointer
    // shows a word.
    lyspod_sync #(.WIDTH(3)) write_pointer_sync (
        .clk(sync_clk), .rst_n(1'b1), .clear(read_clear), .d(write_pointer), .q(write_synced)
    );

    assign read_valid = read_pointer != write_synced;
    assign read_data = (memory[0] & {WIDTH{read_entry[0]}}) | (memory[1] & {WIDTH{read_entry[1]}})
                     | (memory[2] & {WIDTH{read_entry[2]}});
    assign third = memory[2];

    assign read_entry = entry(read_pointer);

    always_ff @(posedge read_clk) begin
        if (read_clear)              read_pointer <= '0;
        else if (read && read_valid) read_pointer <= advance(read_pointer);
    end

endmodule
