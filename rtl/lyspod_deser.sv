// Builds 16 bit words from the even and odd sampler decisions of one DQ on its own sampler clocks.
//
// The sampler clock runs at 4 GHz, which leaves about 100 ps for logic between two flops at the slow
// corner. Every path that must settle in one sampler clock is therefore one or two gates deep: the
// decisions move through a shift register, the word boundary is a Johnson ring of eight states, and the
// words still to skip before the first word are a thermometer code. The FIFO takes each word from the
// shift register on the edge after it is complete, with the choice of its first decision folded into the
// FIFO's write gates.
module lyspod_deser (
    input  logic        rx_clk,       // even sampler fires on its rising edge
    input  logic        rx_clkb,      // odd sampler fires on its rising edge
    input  logic        rx_q_even,
    input  logic        rx_q_odd,
    input  logic        arm_n,        // re-arm from the word clock, released while the sampler clocks are still
    input  logic [9:0]  frame,        // framing plan, quasi-static (lyspod_frame)
    output logic        word_next,    // the next rx_clk edge completes a word, which holds for one edge
    output logic [16:0] pairs,        // the word is pairs[15:0] when even_first is 0, else pairs[16:1]
    output logic        even_first    // word bit 0 comes from the even sampler, quasi-static
);

    logic        even_capture;
    logic        clkb_seen;
    logic        primed;                 // the first rx_clk edge has passed
    logic        clkb_first;             // clkb_seen at the last rx_clk edge: rx_clkb fired first
    logic        waited;                 // the second rx_clk edge has passed
    logic        late;                   // this burst starts its plan one edge later
    logic        started;
    logic        odd_start;
    logic [16:0] stream;
    logic [3:0]  ring;                   // Johnson counter, 0000 at the word edge
    logic [4:0]  skip;                   // thermometer: word edges still to let pass
    logic        edge_ahead;             // ring is one edge before the word edge
    logic        at_edge;                // ring is at the word edge

    // CLKB SIDE
    // The even decision of the last rx_clk edge is taken here and read on the next rx_clk edge, half a
    // strobe period later, which is a half-cycle path between the two sampler clocks.
    always_ff @(posedge rx_clkb or negedge arm_n) begin
        if (!arm_n) clkb_seen <= 1'b0;
        else        clkb_seen <= 1'b1;
    end

    always_ff @(posedge rx_clkb) even_capture <= rx_q_even;

    // DECISIONS
    // stream holds pairs (even, odd) in time order, two per rx_clk edge, so that even_capture reaches a
    // flop with no gate in front. Decisions from before the first edges shift out before the first word
    // edge. A word that starts on an odd decision sits one place lower.
    always_ff @(posedge rx_clk) stream <= {rx_q_odd, even_capture, stream[16:2]};

    assign pairs = stream;

    // WORD BOUNDARY
    // Where decision 0 sits in the stream, and so the word edges, depends on which sampler clock fired
    // first. Every rx_clk edge takes clkb_seen into clkb_first, so the half-cycle path from rx_clkb ends in
    // one flop with no gate in front; between the first and the second edge clkb_first holds the order. The
    // plan from lyspod_frame is the same for both orders and is loaded on the second edge, or on the third
    // when rx_clk fired first and the latency is odd (late). The order then sets only started and odd_start,
    // so the sampler-clock paths from clkb_first are one gate deep. Before the load the ring, skip and
    // odd_start flops take the plan as it stands, which word_next ignores until started is set, so only the
    // sequence flops are cleared by the re-arm.
    assign late = frame[9] && !clkb_first;
    assign edge_ahead = ring[3] && !ring[2];
    assign at_edge = !ring[3] && !ring[0];

    always_ff @(posedge rx_clk or negedge arm_n) begin
        if (!arm_n) begin
            primed    <= 1'b0;
            waited    <= 1'b0;
            started   <= 1'b0;
            word_next <= 1'b0;
        end else begin
            primed    <= 1'b1;
            waited    <= primed;
            started   <= primed && (!late || waited);
            // word_next is set on the edge before a word edge. The FIFO sees it on the word edge and writes
            // the word on the edge after, while the complete word sits in stream. The first word edge comes
            // at least six edges after the plan is loaded.
            word_next <= started && edge_ahead && !skip[0];
        end
    end

    always_ff @(posedge rx_clk) begin
        clkb_first <= clkb_seen;
        // odd_start takes the order on the second edge, while clkb_first still holds it.
        if (!waited) odd_start <= frame[9] ^ clkb_first;
        if (!started) begin
            skip      <= frame[8:4];
            ring      <= frame[3:0];
        end else begin
            ring <= {ring[2:0], ~ring[3]};
            if (at_edge) skip <= skip >> 1;
        end
    end

    assign even_first = !odd_start;

endmodule
