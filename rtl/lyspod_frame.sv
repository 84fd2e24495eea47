// Word framing plan of the deserialiser for a burst latency.
//
// Decision 0 of a burst sits two places after the first (even, odd) pair's start in the deserialiser's
// stream when rx_clk fires first and one place when rx_clkb does. The first word is then complete on the
// (load + 1)-th rx_clk edge after the first one, and every eighth edge after that. The deserialiser starts
// its plan on the second rx_clk edge, load edges before the first word: a ring of eight positions, which
// reaches the word edge (position 0) after (load - 1) mod 8 edges, and a thermometer of word edges to let
// pass first (skip, floor((load - 1) / 8) ones). The ring is a four-bit Johnson counter, whose state i
// stands for position (8 - i) mod 8.
//
// The plan is worked out for rx_clkb firing first. When rx_clk fires first, the pair starts one place
// earlier: for an even latency the load is the same and the word starts on the other sampler; for an odd
// one the load is one edge longer, which the deserialiser makes by starting the same plan one edge later.
// The plan is therefore the same for both orders, and the order enters only the deserialiser's start and
// its word-order flop. Each DQ has its own plan, from the latency that the burst holds and the DQ's latency
// offset, both of which stay still while the sampler clocks run.
module lyspod_frame (
    input  logic [5:0] latency,      // decisions dropped before the first word
    output logic [9:0] plan          // {latency odd, skip[4:0], ring[3:0]} when rx_clkb fires first
);

    function automatic logic [3:0] johnson(input logic [2:0] position);
        logic [2:0] state;
        state = 3'(4'd8 - {1'b0, position});
        case (state)
            3'd0:    return 4'b0000;
            3'd1:    return 4'b0001;
            3'd2:    return 4'b0011;
            3'd3:    return 4'b0111;
            3'd4:    return 4'b1111;
            3'd5:    return 4'b1110;
            3'd6:    return 4'b1100;
            default: return 4'b1000;
        endcase
    endfunction

    logic [5:0] wait_edges;   // load - 1 when rx_clkb fires first, at least 5
    logic [4:0] skip;

    always_comb begin
        wait_edges = 6'(({1'b0, latency} + 7'd12) >> 1);
        for (int i = 0; i < 5; i++) skip[i] = wait_edges[5:3] > 3'(i);
    end

    assign plan = {latency[0], skip, johnson(wait_edges[2:0])};

endmodule
