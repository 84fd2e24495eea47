// Ring of per-DQ training records, one place a word clock, shared by gate and read training.
//
// The record at place 0 belongs to DQ phase. It passes the active training's decision path on its way back
// in at the last place, so each DQ comes past the one decision path every eight word clocks. The two
// trainings never run together; each clears the ring when it starts.
module lyspod_ring #(
    parameter int DQ    = 8,
    parameter int WIDTH = 40
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [WIDTH-1:0]       updated,   // the record at place 0 after its decision
    output logic [WIDTH-1:0]       here,      // the record at place 0
    output logic [$clog2(DQ)-1:0]  phase,     // DQ whose record is at place 0
    input  logic [$clog2(DQ)-1:0]  shown_dq,
    output logic [WIDTH-1:0]       shown      // the record of DQ shown_dq
);

    localparam int PLACE = $clog2(DQ);

    logic [WIDTH-1:0] ring [DQ];

    always_ff @(posedge clk) begin
        for (int p = 0; p < DQ - 1; p++) ring[p] <= ring[p + 1];
        ring[DQ - 1] <= updated;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) phase <= '0;
        else        phase <= phase + 1'b1;
    end

    assign here = ring[0];
    assign shown = ring[PLACE'(shown_dq - phase)];

endmodule
