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
    output logic [DQ*2-1:0]   latency_offset,    // DQ k's bit latency is rx_latency plus [2k +: 2]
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
    input  logic [DQ-1:0]     offset_write,
    input  logic [1:0]        offset_new,
    input  logic              trim_write,        // one sampler's search ended
    input  logic [3:0]        trim_sampler,      // 2k even sampler of DQ k, 2k+1 odd
    input  logic [6:0]        trim_new,
    input  logic              trim_railed,       // the search reached 0 or 127, the trim is kept
    input  logic [DQ-1:0]     vref_write,
    input  logic [6:0]        vref_new,
    input  logic [DQ-1:0]     delay_write,
    input  logic [7:0]        delay_new,
    // READ TRAINING RESULTS, held by the trainer for the DQ of window_dq
    output logic [2:0]        window_dq,
    input  logic [7:0]        window_start,      // first passing delay code
    input  logic [7:0]        window_width,      // passing delay codes, 0 for none
    input  logic [6:0]        range_low,         // lowest passing Vref code
    input  logic [7:0]        range_width,       // passing Vref codes, 0 for none
    // STATUS
    input  logic              busy,
    input  logic              awake,
    input  logic              asleep,
    input  logic              zq_done,
    input  logic              zq_fail,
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
    localparam logic [7:0] OFFSETS       = 8'h11;
    localparam logic [7:0] ERRORS        = 8'h18;   // + k
    localparam logic [7:0] CODES         = 8'h20;   // + 4k: vref, delay, trim_even, trim_odd
    localparam logic [7:0] WINDOWS       = 8'h40;   // + 2k: delay window, Vref range

    // RESET VALUES
    // Vref code 78 is 0.77 VDD, the middle of the far pad levels at tt.
    localparam logic [6:0] VREF_RESET  = 7'd78;
    localparam logic [7:0] DELAY_RESET = 8'd128;
    localparam logic [6:0] TRIM_RESET  = 7'd64;
    localparam logic [5:0] ZQ_RESET    = 6'd40;
    // Every DQ starts one UI above rx_latency, so that read training can move a DQ either way.
    localparam logic [5:0] LATENCY_RESET = 6'd3;
    localparam logic [1:0] OFFSET_RESET  = 2'd1;

    logic        zq_failed, gate_failed, read_failed, timed_out, train_fail;
    logic [2*DQ-1:0] trim_rail;
    logic        write_control;
    logic [15:0] grid_word, bits_low, bits_high;
    logic [2:0]  dq_code;                // DQ of a CODES address
    logic        codes_address, windows_address;
    logic [15:0] window_word, range_word;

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

    assign codes_address   = reg_addr[7:5] == CODES[7:5];
    assign windows_address = reg_addr[7:4] == WINDOWS[7:4];
    assign dq_code   = reg_addr[4:2];
    assign window_dq = reg_addr[3:1];

    // WRITE PATHS
    // In reset every register takes its reset value through its own write path, so a register bit is one
    // mux. A sequencer's results share one data path for each kind of code, and while a sequencer writes a
    // kind, port writes to that kind are dropped.
    logic        resetting;
    logic        port_codes, port_zq, port_gate, port_latency, port_offsets;
    logic        vref_from_sequencer, delay_from_sequencer, trim_from_sequencer;
    logic [6:0]  vref_data, trim_data;
    logic [7:0]  delay_data;

    assign resetting = !rst_n;

    function automatic logic setting_write(input logic [7:0] address);
        return resetting || (reg_write && reg_addr == address);
    endfunction

    always_ff @(posedge clk) begin
        if (setting_write(CONTROL)) begin
            prbs_on      <= !resetting && reg_wdata[8];
            idle_request <= !resetting && reg_wdata[9];
            latency_auto <= resetting || reg_wdata[10];
        end
        if (setting_write(BURST))         burst_length  <= resetting ? 7'd8 : reg_wdata[6:0];
        if (setting_write(WAKE))          t_wake        <= resetting ? 16'd128 : reg_wdata;
        if (setting_write(ZQ_TIMEOUT))    zq_timeout    <= resetting ? 16'd2048 : reg_wdata;
        if (setting_write(TRAIN_TIMEOUT)) train_timeout <= resetting ? 16'd256 : reg_wdata;
        if (setting_write(DWELL))         vref_dwell    <= resetting ? 16'd100 : reg_wdata;
        if (setting_write(ZQ_SETTLE))     zq_settle     <= resetting ? 8'd16 : reg_wdata[7:0];
        if (setting_write(CAL_BURSTS))    cal_bursts    <= resetting ? 8'd4 : reg_wdata[7:0];
        if (setting_write(VREF_GRID)) begin
            grid_first <= resetting ? 7'd30 : reg_wdata[6:0];
            grid_count <= resetting ? 4'd6 : reg_wdata[11:8];
            grid_step  <= (resetting || reg_wdata[15:12] == '0) ? 5'd16 : {1'b0, reg_wdata[15:12]};
        end
    end

    // TRAINED CODES
    assign port_codes   = reg_write && codes_address;
    assign port_zq      = reg_write && reg_addr == ZQ;
    assign port_gate    = reg_write && reg_addr == GATE;
    assign port_latency = reg_write && reg_addr == LATENCY;
    assign port_offsets = reg_write && reg_addr == OFFSETS && offset_write == '0;

    assign vref_from_sequencer  = vref_write != '0;
    assign delay_from_sequencer = delay_write != '0;
    assign trim_from_sequencer  = trim_write && !trim_railed;
    assign vref_data  = resetting ? VREF_RESET : vref_from_sequencer ? vref_new : reg_wdata[6:0];
    assign delay_data = resetting ? DELAY_RESET : delay_from_sequencer ? delay_new : reg_wdata[7:0];
    assign trim_data  = resetting ? TRIM_RESET : trim_from_sequencer ? trim_new : reg_wdata[6:0];

    always_ff @(posedge clk) begin
        if (resetting || zq_write || port_zq) begin
            zqpd <= resetting ? ZQ_RESET : zq_write ? zqpd_new : reg_wdata[5:0];
            zqpu <= resetting ? ZQ_RESET : zq_write ? zqpu_new : reg_wdata[13:8];
        end
        if (resetting || gate_write || port_gate)
            gate_open <= resetting ? 6'd6 : gate_write ? gate_new : reg_wdata[5:0];
        if (resetting || latency_write || port_latency)
            rx_latency <= resetting ? LATENCY_RESET : latency_write ? latency_new : reg_wdata[5:0];
    end

    for (genvar k = 0; k < DQ; k++) begin : g_dq
        logic port_write;

        assign port_write = port_codes && dq_code == 3'(k);

        always_ff @(posedge clk) begin
            if (resetting || offset_write[k] || port_offsets)
                latency_offset[2*k +: 2] <= resetting ? OFFSET_RESET
                                          : offset_write[k] ? offset_new : reg_wdata[2*k +: 2];
            if (resetting || vref_write[k] || (port_write && reg_addr[1:0] == 2'd0 && !vref_from_sequencer))
                vref[7*k +: 7] <= vref_data;
            if (resetting || delay_write[k] || (port_write && reg_addr[1:0] == 2'd1 && !delay_from_sequencer))
                delay[8*k +: 8] <= delay_data;
            if (resetting || (trim_from_sequencer && trim_sampler == 4'(2*k))
                || (port_write && reg_addr[1:0] == 2'd2 && !trim_from_sequencer))
                trim_even[7*k +: 7] <= trim_data;
            if (resetting || (trim_from_sequencer && trim_sampler == 4'(2*k + 1))
                || (port_write && reg_addr[1:0] == 2'd3 && !trim_from_sequencer))
                trim_odd[7*k +: 7] <= trim_data;
        end
    end

    // STATUS
    // Each flag holds the outcome of the last run of its step until the next run or a clear. A sampler's
    // trim_rail bit is written when its own search ends.
    always_ff @(posedge clk) begin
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
            if (trim_write)      trim_rail[trim_sampler] <= trim_railed;
            if (train_timed_out) timed_out   <= 1'b1;
        end
    end

    // READ
    // The trainer holds a window as its first code and width, and the last code is formed here for the
    // DQ addressed. An empty window reads 0.
    always_comb begin
        logic [7:0] last;
        logic [6:0] high;
        last = window_start + window_width - 8'd1;
        high = 7'(range_low + range_width - 8'd1);
        window_word = (window_width == '0) ? 16'd0 : {last, window_start};
        range_word  = (range_width == '0) ? 16'd0 : {1'b0, high, 1'b0, range_low};
    end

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
            OFFSETS:       reg_rdata = 16'(latency_offset);
            default: begin
                if (reg_addr[7:3] == ERRORS[7:3]) reg_rdata = errors[16*reg_addr[2:0] +: 16];
                if (codes_address) begin
                    case (reg_addr[1:0])
                        2'd0:    reg_rdata = {9'd0, vref[7*dq_code +: 7]};
                        2'd1:    reg_rdata = {8'd0, delay[8*dq_code +: 8]};
                        2'd2:    reg_rdata = {9'd0, trim_even[7*dq_code +: 7]};
                        default: reg_rdata = {9'd0, trim_odd[7*dq_code +: 7]};
                    endcase
                end
                if (windows_address) reg_rdata = reg_addr[0] ? range_word : window_word;
            end
        endcase
    end

endmodule
