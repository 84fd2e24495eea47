// Simulation checks that every trained code comes out of idle as it went in.
module lyspod_idle_checks #(
    parameter int WIDTH = 256
) (
    input logic             clk,
    input logic             rst_n,
    input logic             asleep,
    input logic             awake,
    input logic [WIDTH-1:0] codes   // every trained code, packed
);

`ifndef SYNTHESIS
    logic [WIDTH-1:0] entry_codes;
    logic         watching;
    int           violations;       // read by the benches

    always @(posedge clk) begin
        if (!rst_n) begin
            watching   <= 1'b0;
            violations <= 0;
        end else begin
            if (asleep && !watching) begin
                watching    <= 1'b1;
                entry_codes <= codes;
            end else if (watching) begin
                assert (codes == entry_codes)
                    else begin
                        violations <= violations + 1;
                        $error("trained code changed over idle: %h, was %h", codes, entry_codes);
                    end
                if (awake) watching <= 1'b0;
            end
        end
    end
`endif

endmodule
