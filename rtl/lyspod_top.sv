// Logic of the slice with its 16:8 transmit stage, the block that the flow lays out.
module lyspod_top #(parameter int DQ = 8) (
    input  logic              clk_word,      // 500 MHz word clock
    input  logic              clk_fast,      // 1 GHz, in phase with clk_word
    input  logic              rst_n,         // asynchronous reset, active low, held for two word clocks
    // REGISTER PORT (word clock)
    input  logic [7:0]        reg_addr,
    input  logic              reg_write,
    input  logic [15:0]       reg_wdata,
    output logic [15:0]       reg_rdata,
    // TRANSMIT HALF-WORDS (1 GHz)
    output logic [DQ*8-1:0]   tx_half,       // DQ k at [8k +: 8], bit 0 sent first
    output logic [7:0]        gate_half,     // strobe gate, serialised like data
    output logic              first_half,    // the half-words hold bits 7:0 of their words
    output logic              tx_burst,
    output logic              burst_next,
    // RECEIVER AND TERMINATION CONTROL
    output logic              rx_en,
    output logic              odt_en,
    output logic              cal,
    output logic [DQ*7-1:0]   vref_code,
    output logic [DQ*8-1:0]   dly_code,
    output logic [DQ*7-1:0]   trim_even,
    output logic [DQ*7-1:0]   trim_odd,
    output logic [5:0]        zqpd,
    output logic [5:0]        zqpu,
    // ZQ CALIBRATION
    output logic              zq_active,
    output logic              zq_phase,
    output logic [5:0]        zq_code,
    output logic              zq_swap,
    output logic              zq_clk,
    input  logic              zq_q,
    // SAMPLERS
    input  logic [DQ-1:0]     rx_clk,
    input  logic [DQ-1:0]     rx_clkb,
    input  logic [DQ-1:0]     rx_q_even,
    input  logic [DQ-1:0]     rx_q_odd
);

    logic [DQ*16-1:0] tx_word;
    logic [15:0]      gate_word;

    lyspod_logic #(.DQ(DQ)) core (.*);

    ser16to8 #(.LANES(DQ + 1)) split (
        .clk_word, .clk_fast, .rst_n, .word({gate_word, tx_word}), .d({gate_half, tx_half}), .first_half
    );

endmodule
