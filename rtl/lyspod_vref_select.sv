// One-hot fine and coarse selects of a DQ's Vref selector from its 7 b code.
module lyspod_vref_select (
    input  logic [6:0]  code,
    output logic [15:0] fine,
    output logic [7:0]  coarse
);

    assign fine   = 16'd1 << code[3:0];
    assign coarse = 8'd1 << code[6:4];

endmodule
