// Counts the output bits of lyspod_top that are unknown after reset, and checks each DQ's Vref selects.
`timescale 1ps / 1ps
module tb_reset;

    localparam int DQ = 8;

    logic              clk_word = 1'b0;
    logic              clk_fast = 1'b1;
    logic              rst_n;
    logic [7:0]        reg_addr = '0;
    logic              reg_write = 1'b0;
    logic [15:0]       reg_wdata = '0;
    logic              zq_q = 1'b0;
    logic [DQ-1:0]     rx_clk = '0;
    logic [DQ-1:0]     rx_clkb = '1;
    logic [DQ-1:0]     rx_q_even = '0;
    logic [DQ-1:0]     rx_q_odd = '0;

    logic [15:0]       reg_rdata;
    logic [DQ*8-1:0]   tx_half;
    logic [7:0]        gate_half;
    logic              first_half, tx_burst, burst_next;
    logic              rx_en, odt_en, cal;
    logic [DQ*16-1:0]  vref_fine;
    logic [DQ*8-1:0]   vref_coarse;
    logic [DQ*7-1:0]   trim_even, trim_odd;
    logic [DQ*8-1:0]   dly_code;
    logic [5:0]        zqpd, zqpu, zq_code;
    logic              zq_active, zq_phase, zq_swap, zq_clk;

    // every output port, reg_rdata last
    localparam int WIDTH = DQ * 8 + 8 + 3 + 3 + DQ * 46 + 18 + 4 + 16;
    logic [WIDTH-1:0]  outputs;
    logic [WIDTH-1:0]  unknown = '0;
    int                count;
    int                select_errors = 0;

    lyspod_top #(.DQ(DQ)) dut (.*);

    assign outputs = {tx_half, gate_half, first_half, tx_burst, burst_next, rx_en, odt_en, cal, vref_fine,
                      vref_coarse, dly_code, trim_even, trim_odd, zqpd, zqpu, zq_code, zq_active, zq_phase,
                      zq_swap, zq_clk, reg_rdata};

    always #1000 clk_word = ~clk_word;
    always #500 clk_fast = ~clk_fast;

    function automatic logic selects_match(input int dq, input logic [6:0] code);
        return vref_fine[16*dq +: 16] === 16'd1 << code[3:0] && vref_coarse[8*dq +: 8] === 8'd1 << code[6:4];
    endfunction

    function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] flags;
        for (int i = 0; i < WIDTH; i++) flags[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
        return flags;
    endfunction

    // RESET, THEN EVERY REGISTER ADDRESS
    // Reset starts unknown and falls, and is held for four word clocks, as the logic requires.
    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_word);
        #100 rst_n = 1'b1;
        repeat (4) @(posedge clk_word);
        for (int address = 0; address < 256; address++) begin
            @(negedge clk_word);
            reg_addr = 8'(address);
            #10 unknown = unknown | unknown_bits(outputs);
        end
        count = 0;
        for (int i = 0; i < WIDTH; i++) count += int'(unknown[i]);
        $display("output_bits = %0d", WIDTH);
        $display("unknown_outputs = %0d", count);

        // VREF SELECTS
        // Every DQ at the reset code, then each at a code of its own, written through the port
        for (int k = 0; k < DQ; k++) select_errors += int'(!selects_match(k, 7'd78));
        for (int k = 0; k < DQ; k++) begin
            @(negedge clk_word);
            reg_addr  = 8'h20 + 8'(4 * k);
            reg_wdata = 16'(17 * k + 8);
            reg_write = 1'b1;
            @(negedge clk_word);
            reg_write = 1'b0;
        end
        repeat (2) @(negedge clk_word);
        for (int k = 0; k < DQ; k++) select_errors += int'(!selects_match(k, 7'(17 * k + 8)));
        $display("vref_select_errors = %0d", select_errors);
        $finish;
    end

endmodule
