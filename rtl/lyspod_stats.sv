// Error and bit counters, lost-receiver flag and first-word check after idle, for PRBS bursts.
module lyspod_stats #(
    parameter int DQ = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              burst_start,
    input  logic              burst_counted,   // the burst belongs to the PRBS run
    input  logic              woke,            // the next counted burst is the first after idle
    // WORD RESULTS
    input  logic [DQ-1:0]     event_valid,
    input  logic [DQ-1:0]     event_missing,
    input  logic [DQ-1:0]     event_first,
    input  logic [DQ-1:0]     event_stuck,
    input  logic [DQ*5-1:0]   event_errors,
    // COUNTS
    output logic [DQ*16-1:0]  errors,          // saturating
    output logic [31:0]       bits,            // bits compared on each DQ, saturating
    output logic              rx_lost,
    output logic [7:0]        exit_errors
);

    logic          exit_armed;                 // waiting for the first counted burst after idle
    logic          exit_burst;                 // this burst is that one
    logic [DQ-1:0] exit_seen;
    logic [DQ-1:0] first_word;                 // a DQ's first word of that burst is taken now
    logic [DQ-1:0] lost;
    logic [7:0]    exit_sum;

    // FIRST WORD AFTER IDLE
    // The first words' errors are summed by a tree of adders, each as wide as its sum.
    logic [4:0] first_errors [DQ];
    logic [5:0] pair_sum [DQ/2];
    logic [6:0] quad_sum [DQ/4];

    for (genvar k = 0; k < DQ; k++) begin : g_first
        assign first_word[k] = exit_burst && !burst_start && !clear && event_valid[k]
                               && event_first[k] && !exit_seen[k];
        assign first_errors[k] = first_word[k] ? event_errors[5*k +: 5] : 5'd0;
    end
    for (genvar i = 0; i < DQ / 2; i++) begin : g_pair
        assign pair_sum[i] = 6'(first_errors[2*i]) + 6'(first_errors[2*i + 1]);
    end
    for (genvar i = 0; i < DQ / 4; i++) begin : g_quad
        assign quad_sum[i] = 7'(pair_sum[2*i]) + 7'(pair_sum[2*i + 1]);
    end

    always_comb begin
        exit_sum = '0;
        for (int i = 0; i < DQ / 4; i++) exit_sum = exit_sum + 8'(quad_sum[i]);
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            exit_armed  <= 1'b0;
            exit_burst  <= 1'b0;
            exit_seen   <= '0;
            exit_errors <= '0;
        end else begin
            if (woke) exit_armed <= 1'b1;
            if (burst_start && burst_counted && (exit_armed || woke)) begin
                exit_armed  <= 1'b0;
                exit_burst  <= 1'b1;
                exit_seen   <= '0;
                exit_errors <= '0;
            end else begin
                if (burst_start) exit_burst <= 1'b0;
                if (clear) exit_errors <= '0;
                else       exit_errors <= exit_errors + exit_sum;
                exit_seen <= exit_seen | first_word;
            end
        end
    end

    // COUNTERS
    // The bit count is kept in words and stops at all ones.
    logic [27:0] words;

    always_ff @(posedge clk) begin
        if (!rst_n || clear)                                  words <= '0;
        else if (burst_counted && event_valid[0] && words != '1) words <= words + 1'b1;
    end

    assign bits = {words, 4'd0};

    for (genvar k = 0; k < DQ; k++) begin : g_dq
        logic [15:0] count;
        logic [16:0] sum;

        assign sum = {1'b0, count} + 17'(event_errors[5*k +: 5]);

        // LOST RECEIVER
        // PRBS7 holds at most six zeros and seven ones in a row, so a word of sixteen equal bits can only
        // come from a receiver that is stuck.

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                count   <= '0;
                lost[k] <= 1'b0;
            end else if (clear) begin
                count   <= '0;
                lost[k] <= 1'b0;
            end else if (burst_counted && event_valid[k]) begin
                count <= sum[16] ? 16'hffff : sum[15:0];
                if (event_missing[k] || event_stuck[k]) lost[k] <= 1'b1;
            end
        end

        assign errors[16*k +: 16] = count;
    end

    assign rx_lost = |lost;

endmodule
