// Behavioural stand-in for the analog slice around lyspod_logic in the unit benches.
`timescale 1ps / 1fs
module lyspod_standin #(
    parameter int DQ = 8
) (
    input  logic              ui_clk,        // 8 GHz, one rising edge per UI
    input  logic [3:0]        ui_slot,       // 0 in the UI that starts with a word clock edge
    input  logic [DQ*16-1:0]  tx_word,
    input  logic              burst_next,
    input  logic [6:0]        burst_words,
    input  logic [15:0]       gate_word,
    input  logic              rx_en,
    input  logic              odt_en,
    input  logic              cal,
    input  logic [DQ*7-1:0]   vref_code,
    input  logic [DQ*8-1:0]   dly_code,
    input  logic [DQ*7-1:0]   trim_even,
    input  logic [DQ*7-1:0]   trim_odd,
    input  logic [5:0]        zqpu,
    input  logic              zq_active,
    input  logic              zq_phase,
    input  logic [5:0]        zq_code,
    input  logic              zq_swap,
    input  logic              zq_clk,
    output logic              zq_q,
    output logic [DQ-1:0]     rx_clk,
    output logic [DQ-1:0]     rx_clkb,
    output logic [DQ-1:0]     rx_q_even,
    output logic [DQ-1:0]     rx_q_odd
);

    // SCENARIO
    real    data_delay = 300.0;      // launch to sampler input, ps
    real    gate_delay = 200.0;      // launch to the gate taking effect
    real    strobe_delay = 150.0;    // strobe source edge to the gate
    real    spine = 500.0;           // gate to sampler clock at delay code 0
    real    skew = 10.0;             // added per DQ index
    real    step = 4.0;              // delay per code
    real    blur = 50.0;             // after a data transition the sampler decides at random
    real    tcq = 40.0;
    int     released_level = 1;      // strobe receiver output with both legs at VDD
    int     stuck_dq = -1;           // this DQ reads zero
    int     vref_low [DQ];           // passing Vref codes at any delay inside the eye
    int     vref_high [DQ];
    real    offset_even [DQ];        // sampler offsets in trim codes
    real    offset_odd [DQ];
    real    noise = 1.5;             // peak, trim codes
    real    pullup_cross = 41.3;     // replica codes where the comparator would flip without offset
    real    pulldown_cross = 37.6;
    real    comparator_offset = 1.4; // codes, sign follows zq_swap
    int     rzq_open = 0;
    int     seed = 11;

    // LAUNCH
    // Slot 8 of the UI grid, half a word after the word edge, carries bit 0: the serialiser takes a word
    // one fast cycle after its edge.
    logic [DQ*16-1:0] launch_word = '1;
    logic [15:0]      launch_gate = '0;
    logic [DQ-1:0]    launch;
    logic             gate_launch;
    logic [DQ-1:0]    dq_line = '1;
    logic             gate_line = 1'b0;
    logic             strobe_source;
    logic             strobe_line = 1'b1;
    logic             ckg;
    int               strobe_ui = -1;  // UI of the strobe burst, -1 when released
    int               strobe_edges;

    initial strobe_source = released_level[0];

    always @(posedge ui_clk) begin
        if (ui_slot == 4'd8) begin
            launch_word = tx_word;
            launch_gate = gate_word;
            if (burst_next) begin
                strobe_ui = 0;
                strobe_edges = 24 + 16 * int'(burst_words);
            end
        end
        for (int k = 0; k < DQ; k++) launch[k] = launch_word[16*k + 4'(ui_slot - 4'd8)];
        gate_launch = launch_gate[4'(ui_slot - 4'd8)];
        dq_line <= #(data_delay) (odt_en ? launch : '1);
        gate_line <= #(gate_delay) gate_launch;

        // STROBE SOURCE
        // 4 UI static low, 12 UI of toggling preamble, data, 12 UI of toggling postamble, 4 UI static low.
        if (strobe_ui >= 0) begin
            if (strobe_ui < 4)                     strobe_source = 1'b0;
            else if (strobe_ui < 4 + strobe_edges) strobe_source = ((strobe_ui - 4) % 2) == 0;
            else if (strobe_ui < 8 + strobe_edges) strobe_source = 1'b0;
            else                                   strobe_source = released_level[0];
            strobe_ui = (strobe_ui < 8 + strobe_edges) ? strobe_ui + 1 : -1;
        end
        strobe_line <= #(strobe_delay) strobe_source;
    end

    assign ckg = gate_line && (rx_en ? strobe_line : 1'b0);

    // SAMPLER CLOCKS AND SAMPLERS
    for (genvar k = 0; k < DQ; k++) begin : g_dq
        logic  clock = 1'b0;
        real   changed = 0.0;

        always @(ckg) clock <= #(spine + skew * k + step * dly_code[8*k +: 8]) ckg;
        assign rx_clk[k]  = clock;
        assign rx_clkb[k] = ~clock;

        always @(dq_line[k]) changed = $realtime;

        function automatic logic decide(input logic bit_now, input int vref, input int trim,
                                        input real offset);
            real level;
            if (k == stuck_dq || !rx_en) return 1'b0;
            if (cal) begin
                level = offset - real'(trim - 64) + noise * (real'($urandom % 2001) / 1000.0 - 1.0);
                return level > 0.0;
            end
            if (vref > vref_high[k]) return 1'b0;
            if (vref < vref_low[k]) return 1'b1;
            if ($realtime - changed < blur) return 1'($urandom % 2);
            return bit_now;
        endfunction

        always @(posedge clock) begin
            rx_q_even[k] <= #(tcq) decide(dq_line[k], int'(vref_code[7*k +: 7]), int'(trim_even[7*k +: 7]),
                                          offset_even[k]);
        end
        always @(negedge clock) begin
            rx_q_odd[k] <= #(tcq) decide(dq_line[k], int'(vref_code[7*k +: 7]), int'(trim_odd[7*k +: 7]),
                                         offset_odd[k]);
        end
    end

    // ZQ COMPARATOR
    always @(posedge zq_clk) begin
        real node;
        if (!zq_phase) node = real'(zq_code) - pullup_cross;
        else           node = pulldown_cross + 0.5 * (real'(zqpu) - pullup_cross) - real'(zq_code);
        node = node + (zq_swap ? -comparator_offset : comparator_offset);
        zq_q <= #(100.0) zq_active && (rzq_open != 0 || node > 0.0);
    end

endmodule
