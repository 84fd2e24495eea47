// Register block of the slice: trained codes, settings, control and status.
module lyspod_regs #(
    parameter int DQ = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    // REGISTER PORT
    input  logic [7:0]        reg_addr,
    input  logic              reg_write,
    input  logic [15:0]       reg_wdata,
    output logic [15:0]       reg_rdata,
    // CONTROL
    output logic              request_zq,
    output logic              request_offset,
    output logic              request_gate,
    output logic              request_read,
    output logic              request_all,
    output logic              clear,
    output logic              prbs_on,
    output logic              idle_request,
    output logic              latency_auto,
    // SETTINGS
    output logic [6:0]        burst_length,
    output logic [15:0]       t_wake,
    output logic [15:0]       zq_timeout,
    output logic [15:0]       train_timeout,
    output logic [15:0]       vref_dwell,
    output logic [7:0]        zq_settle,
    output logic [7:0]        cal_bursts,
    output logic [6:0]        grid_first,
    output logic [4:0]        grid_step,
    output logic [3:0]        grid_count,
    // TRAINED CODES
    output logic [5:0]        zqpd,
    output logic [5:0]        zqpu,
    output logic [5:0]        gate_open,
    output logic [5:0]        rx_latency,
    output logic [DQ*7-1:0]   vref,
    output logic [DQ*8-1:0]   delay,
    output logic [DQ*7-1:0]   trim_even,
    output logic [DQ*7-1:0]   trim_odd,
    // WRITES FROM THE SEQUENCERS
    input  logic              zq_write,
    input  logic [5:0]        zqpd_new,
    input  logic [5:0]        zqpu_new,
    input  logic              gate_write,
    input  logic [5:0]        gate_new,
    input  logic              latency_write,
    input  logic [5:0]        latency_new,
    input  logic [DQ-1:0]     trim_even_write,
    input  logic [DQ*7-1:0]   trim_even_new,
    input  logic [DQ-1:0]     trim_odd_write,
    input  logic [DQ*7-1:0]   trim_odd_new,
    input  logic [DQ-1:0]     vref_write,
    input  logic [DQ-1:0]     delay_write,
    input  logic [DQ*7-1:0]   vref_new,
    input  logic [DQ*8-1:0]   delay_new,
    input  logic              window_write,
    input  logic [DQ*16-1:0]  window_new,
    input  logic [DQ*16-1:0]  vref_range_new,
    // STATUS
    input  logic              busy,
    input  logic              awake,
    input  logic              asleep,
    input  logic              zq_done,
    input  logic              zq_fail,
    input  logic              offset_done,
    input  logic [2*DQ-1:0]   trim_rail_new,
    input  logic              gate_done,
    input  logic              gate_fail,
    input  logic              read_done,
    input  logic              read_fail,
    input  logic              train_timed_out,
    input  logic              rx_lost,
    input  logic [DQ*16-1:0]  errors,
    input  logic [31:0]       bits,
    input  logic [7:0]        exit_errors
);

    // ADDRESSES
    localparam logic [7:0] CONTROL       = 8'h00;
    localparam logic [7:0] STATUS        = 8'h01;
    localparam logic [7:0] ZQ            = 8'h02;
    localparam logic [7:0] GATE          = 8'h03;
    localparam logic [7:0] LATENCY       = 8'h04;
    localparam logic [7:0] BURST         = 8'h05;
    localparam logic [7:0] WAKE          = 8'h06;
    localparam logic [7:0] ZQ_TIMEOUT    = 8'h07;
    localparam logic [7:0] TRAIN_TIMEOUT = 8'h08;
    localparam logic [7:0] DWELL         = 8'h09;
    localparam logic [7:0] ZQ_SETTLE     = 8'h0a;
    localparam logic [7:0] CAL_BURSTS    = 8'h0b;
    localparam logic [7:0] VREF_GRID     = 8'h0c;
    localparam logic [7:0] TRIM_RAIL     = 8'h0d;
    localparam logic [7:0] EXIT_ERRORS   = 8'h0e;
    localparam logic [7:0] BITS_LOW      = 8'h0f;
    localparam logic [7:0] BITS_HIGH     = 8'h10;
    localparam logic [7:0] ERRORS        = 8'h18;   // + k
    localparam logic [7:0] CODES         = 8'h20;   // + 4k: vref, delay, trim_even, trim_odd
    localparam logic [7:0] WINDOWS       = 8'h40;   // + 2k: delay window, Vref range

    // RESET VALUES
    // Vref code 78 is 0.77 VDD, the middle of the far pad levels at tt.
    localparam logic [6:0] VREF_RESET  = 7'd78;
    localparam logic [7:0] DELAY_RESET = 8'd128;
    localparam logic [6:0] TRIM_RESET  = 7'd64;
    localparam logic [5:0] ZQ_RESET    = 6'd40;

    logic       zq_failed, gate_failed, read_failed, timed_out, train_fail;
    logic [2*DQ-1:0] trim_rail;
    logic [15:0] window     [DQ];
    logic [15:0] vref_range [DQ];
    logic       write_control;
    logic [15:0] grid_word, bits_low, bits_high;

    assign grid_word = {grid_step[3:0], grid_count, 1'b0, grid_first};
    assign bits_low  = bits[15:0];
    assign bits_high = bits[31:16];

    assign write_control = reg_write && reg_addr == CONTROL;
    assign request_zq     = write_control && reg_wdata[0];
    assign request_offset = write_control && reg_wdata[1];
    assign request_gate   = write_control && reg_wdata[2];
    assign request_read   = write_control && reg_wdata[3];
    assign request_all    = write_control && reg_wdata[4];
    assign clear          = write_control && reg_wdata[5];
    assign train_fail     = gate_failed || read_failed || timed_out;

    // SETTINGS AND CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prbs_on       <= 1'b0;
            idle_request  <= 1'b0;
            latency_auto  <= 1'b1;
            burst_length  <= 7'd8;
            t_wake        <= 16'd128;
            zq_timeout    <= 16'd2048;
            train_timeout <= 16'd256;
            vref_dwell    <= 16'd100;
            zq_settle     <= 8'd16;
            cal_bursts    <= 8'd4;
            grid_first    <= 7'd30;
            grid_step     <= 5'd16;
            grid_count    <= 4'd6;
        end else if (reg_write) begin
            case (reg_addr)
                CONTROL: begin
                    prbs_on      <= reg_wdata[8];
                    idle_request <= reg_wdata[9];
                    latency_auto <= reg_wdata[10];
                end
                BURST:         burst_length  <= reg_wdata[6:0];
                WAKE:          t_wake        <= reg_wdata;
                ZQ_TIMEOUT:    zq_timeout    <= reg_wdata;
                TRAIN_TIMEOUT: train_timeout <= reg_wdata;
                DWELL:         vref_dwell    <= reg_wdata;
                ZQ_SETTLE:     zq_settle     <= reg_wdata[7:0];
                CAL_BURSTS:    cal_bursts    <= reg_wdata[7:0];
                VREF_GRID: begin
                    grid_first <= reg_wdata[6:0];
                    grid_count <= reg_wdata[11:8];
                    grid_step  <= reg_wdata[15:12] == '0 ? 5'd16 : {1'b0, reg_wdata[15:12]};
                end
                default: ;
            endcase
        end
    end

    // TRAINED CODES
    // A sequencer's result lands in the same cycle as a port write to the same field and wins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zqpd       <= ZQ_RESET;
            zqpu       <= ZQ_RESET;
            gate_open  <= 6'd6;
            rx_latency <= 6'd4;
        end else begin
            if (zq_write) begin
                zqpd <= zqpd_new;
                zqpu <= zqpu_new;
            end else if (reg_write && reg_addr == ZQ) begin
                zqpd <= reg_wdata[5:0];
                zqpu <= reg_wdata[13:8];
            end
            if (gate_write)                           gate_open <= gate_new;
            else if (reg_write && reg_addr == GATE)   gate_open <= reg_wdata[5:0];
            if (latency_write)                        rx_latency <= latency_new;
            else if (reg_write && reg_addr == LATENCY) rx_latency <= reg_wdata[5:0];
        end
    end

    for (genvar k = 0; k < DQ; k++) begin : g_dq
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                vref[7*k +: 7]      <= VREF_RESET;
                delay[8*k +: 8]     <= DELAY_RESET;
                trim_even[7*k +: 7] <= TRIM_RESET;
                trim_odd[7*k +: 7]  <= TRIM_RESET;
                window[k]           <= '0;
                vref_range[k]       <= '0;
            end else begin
                if (vref_write[k])
                    vref[7*k +: 7] <= vref_new[7*k +: 7];
                else if (reg_write && reg_addr == CODES + 8'(4*k))
                    vref[7*k +: 7] <= reg_wdata[6:0];

                if (delay_write[k])
                    delay[8*k +: 8] <= delay_new[8*k +: 8];
                else if (reg_write && reg_addr == CODES + 8'(4*k + 1))
                    delay[8*k +: 8] <= reg_wdata[7:0];

                if (trim_even_write[k])
                    trim_even[7*k +: 7] <= trim_even_new[7*k +: 7];
                else if (reg_write && reg_addr == CODES + 8'(4*k + 2))
                    trim_even[7*k +: 7] <= reg_wdata[6:0];

                if (trim_odd_write[k])
                    trim_odd[7*k +: 7] <= trim_odd_new[7*k +: 7];
                else if (reg_write && reg_addr == CODES + 8'(4*k + 3))
                    trim_odd[7*k +: 7] <= reg_wdata[6:0];

                if (window_write) begin
                    window[k]     <= window_new[16*k +: 16];
                    vref_range[k] <= vref_range_new[16*k +: 16];
                end
            end
        end
    end

    // STATUS
    // Each flag holds the outcome of the last run of its step until the next run or a clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_failed   <= 1'b0;
            gate_failed <= 1'b0;
            read_failed <= 1'b0;
            timed_out   <= 1'b0;
            trim_rail   <= '0;
        end else if (clear) begin
            zq_failed   <= 1'b0;
            gate_failed <= 1'b0;
            read_failed <= 1'b0;
            timed_out   <= 1'b0;
            trim_rail   <= '0;
        end else begin
            if (zq_done)         zq_failed   <= zq_fail;
            if (gate_done)       gate_failed <= gate_fail;
            if (read_done)       read_failed <= read_fail;
            if (offset_done)     trim_rail   <= trim_rail_new;
            if (train_timed_out) timed_out   <= 1'b1;
        end
    end

    // READ
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            CONTROL:       reg_rdata = {5'd0, latency_auto, idle_request, prbs_on, 8'd0};
            STATUS:        reg_rdata = {5'd0, timed_out, read_failed, gate_failed, 1'b0, awake, asleep,
                                        |trim_rail, rx_lost, train_fail, zq_failed, busy};
            ZQ:            reg_rdata = {2'd0, zqpu, 2'd0, zqpd};
            GATE:          reg_rdata = {10'd0, gate_open};
            LATENCY:       reg_rdata = {10'd0, rx_latency};
            BURST:         reg_rdata = {9'd0, burst_length};
            WAKE:          reg_rdata = t_wake;
            ZQ_TIMEOUT:    reg_rdata = zq_timeout;
            TRAIN_TIMEOUT: reg_rdata = train_timeout;
            DWELL:         reg_rdata = vref_dwell;
            ZQ_SETTLE:     reg_rdata = {8'd0, zq_settle};
            CAL_BURSTS:    reg_rdata = {8'd0, cal_bursts};
            VREF_GRID:     reg_rdata = grid_word;
            TRIM_RAIL:     reg_rdata = 16'(trim_rail);
            EXIT_ERRORS:   reg_rdata = {8'd0, exit_errors};
            BITS_LOW:      reg_rdata = bits_low;
            BITS_HIGH:     reg_rdata = bits_high;
            default: begin
                for (int k = 0; k < DQ; k++) begin
                    if (reg_addr == ERRORS + 8'(k))         reg_rdata = errors[16*k +: 16];
                    if (reg_addr == CODES + 8'(4*k))        reg_rdata = {9'd0, vref[7*k +: 7]};
                    if (reg_addr == CODES + 8'(4*k + 1))    reg_rdata = {8'd0, delay[8*k +: 8]};
                    if (reg_addr == CODES + 8'(4*k + 2))    reg_rdata = {9'd0, trim_even[7*k +: 7]};
                    if (reg_addr == CODES + 8'(4*k + 3))    reg_rdata = {9'd0, trim_odd[7*k +: 7]};
                    if (reg_addr == WINDOWS + 8'(2*k))      reg_rdata = window[k];
                    if (reg_addr == WINDOWS + 8'(2*k + 1))  reg_rdata = vref_range[k];
                end
            end
        endcase
    end

endmodule
