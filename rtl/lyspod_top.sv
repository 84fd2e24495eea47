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
    output logic [DQ*16-1:0]  vref_fine,     // one-hot Vref select of DQ k at [16k +: 16], code bits 3:0
    output logic [DQ*8-1:0]   vref_coarse,   // the same at [8k +: 8], code bits 6:4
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
    logic [DQ*7-1:0]  vref_code;

    lyspod_logic #(.DQ(DQ)) core (.*);

    // VREF SELECTS
    for (genvar k = 0; k < DQ; k++) begin : g_vref
        lyspod_vref_select select (
            .code(vref_code[7*k +: 7]), .fine(vref_fine[16*k +: 16]), .coarse(vref_coarse[8*k +: 8])
        );
    end

    ser16to8 #(.LANES(DQ + 1)) split (
        .clk_word, .clk_fast, .rst_n, .word({gate_word, tx_word}), .d({gate_half, tx_half}), .first_half
    );

endmodule
