// Builds 16 bit words from the even and odd sampler decisions of one DQ on its own sampler clocks.
module lyspod_deser (
    input  logic        rx_clk,       // even sampler fires on its rising edge
    input  logic        rx_clkb,      // odd sampler fires on its rising edge
    input  logic        rx_q_even,
    input  logic        rx_q_odd,
    input  logic        arm_n,        // re-arm from the word clock, released while the sampler clocks are still
    input  logic [5:0]  latency,      // decisions dropped before the first word, quasi-static
    input  logic [6:0]  words,        // words to build in this burst, quasi-static
    output logic        word_valid,   // write strobe, rx_clk domain
    output logic [15:0] word,         // bit 0 is the earliest decision
    output logic        even_first    // word bit 0 comes from the even sampler
);

    logic        even_capture;
    logic        clkb_seen;
    logic        started;
    logic        odd_start;
    logic [5:0]  countdown;
    logic [6:0]  words_built;
    logic [16:0] stream;
    logic [6:0]  start_clk, start_clkb;       // place of decision T in stream, by first clock
    logic [5:0]  load_clk, load_clkb;

    // CLKB SIDE
    // The even decision of the last rx_clk edge is taken here and read on the next rx_clk edge, half a
    // strobe period later, which is a half-cycle path between the two sampler clocks.
    always_ff @(posedge rx_clkb or negedge arm_n) begin
        if (!arm_n) begin
            even_capture <= 1'b0;
            clkb_seen    <= 1'b0;
        end else begin
            even_capture <= rx_q_even;
            clkb_seen    <= 1'b1;
        end
    end

    // WORD BOUNDARY
    // stream holds pairs (even, odd) in time order, two per rx_clk edge. Decision 0 sits two places
    // after the first pair's start when rx_clk came first and one place when rx_clkb did. Both
    // countdowns come from the quasi-static latency, so the half-cycle path from clkb_seen is one mux.
    assign start_clk  = {1'b0, latency} + 7'd2;
    assign start_clkb = {1'b0, latency} + 7'd1;
    assign load_clk   = 6'((start_clk + 7'd1) >> 1) + 6'd6;
    assign load_clkb  = 6'((start_clkb + 7'd1) >> 1) + 6'd6;

    always_ff @(posedge rx_clk or negedge arm_n) begin
        if (!arm_n) begin
            stream      <= '0;
            started     <= 1'b0;
            odd_start   <= 1'b0;
            countdown   <= '0;
            words_built <= '0;
            word_valid  <= 1'b0;
        end else begin
            stream <= {rx_q_odd, even_capture, stream[16:2]};
            word_valid <= 1'b0;
            if (!started) begin
                started   <= 1'b1;
                odd_start <= clkb_seen ? start_clkb[0] : start_clk[0];
                countdown <= clkb_seen ? load_clkb : load_clk;
            end else if (words_built != words) begin
                if (countdown == '0) begin
                    word_valid  <= 1'b1;
                    words_built <= words_built + 1'b1;
                    countdown   <= 6'd7;
                end else begin
                    countdown <= countdown - 1'b1;
                end
            end
        end
    end

    assign word = odd_start ? stream[15:0] : stream[16:1];
    assign even_first = !odd_start;

endmodule
