// Two-dimensional read training of Vref and strobe delay for every DQ at the latency target.
module lyspod_read_train #(
    parameter int DQ = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic [15:0]       dwell,          // word clocks after every Vref change
    input  logic [6:0]        grid_first,     // coarse Vref codes: first + step * i, i < count
    input  logic [4:0]        grid_step,
    input  logic [3:0]        grid_count,
    // BURSTS
    output logic              burst_go,
    input  logic              burst_started,
    input  logic              burst_finished,
    input  logic [DQ-1:0]     burst_clean,    // no bit error and no missing word, valid with finished
    // CODES UNDER TEST
    output logic              active,
    output logic [DQ*7-1:0]   vref_trial,
    output logic [DQ*8-1:0]   delay_trial,
    // RESULT
    output logic              done,
    output logic              fail,
    output logic [DQ-1:0]     vref_write,     // a passing Vref range was found, even one at a ladder end
    output logic [DQ-1:0]     delay_write,    // a complete delay window was found
    output logic [DQ*7-1:0]   vref_new,
    output logic [DQ*8-1:0]   delay_new,
    output logic              window_write,
    output logic [DQ*16-1:0]  window,         // DQ k: [7:0] first and [15:8] last passing delay
    output logic [DQ*16-1:0]  vref_range      // DQ k: [6:0] lowest and [14:8] highest passing Vref
);

    typedef enum logic [2:0] {IDLE, SETTLE, REQUEST, RECEIVE, NEXT, FINISH} state_t;

    state_t      state;
    logic        fine;             // 0: delay scans on the coarse Vref grid, 1: Vref scan at the centre
    logic [3:0]  grid_index;
    logic [6:0]  vref;
    logic [7:0]  delay;
    logic [15:0] settle_count;
    logic [3:0]  grid_last;

    // per DQ scan state
    logic [DQ-1:0] in_run;
    logic [7:0]  run_start  [DQ];
    logic [7:0]  best_start [DQ];
    logic [7:0]  best_end   [DQ];
    logic [8:0]  best_width [DQ];
    logic [7:0]  centre     [DQ];
    logic [6:0]  vref_start [DQ];
    logic [6:0]  vref_low   [DQ];
    logic [6:0]  vref_high  [DQ];
    logic [7:0]  vref_width [DQ];
    logic [DQ-1:0] window_found, range_found, usable;

    assign grid_last = (grid_count == '0) ? 4'd0 : grid_count - 1'b1;
    assign burst_go = state == REQUEST;

    for (genvar k = 0; k < DQ; k++) begin : g_codes
        logic [6:0] centre_vref;
        assign centre_vref = 7'((8'(vref_low[k]) + 8'(vref_high[k]) + 8'd1) >> 1);
        assign vref_trial[7*k +: 7]  = vref;
        assign delay_trial[8*k +: 8] = fine ? centre[k] : delay;
        assign vref_new[7*k +: 7]    = centre_vref;
        assign delay_new[8*k +: 8]   = centre[k];
        assign window[16*k +: 16]     = {best_end[k], best_start[k]};
        assign vref_range[16*k +: 16] = {1'b0, vref_high[k], 1'b0, vref_low[k]};
        assign window_found[k] = best_width[k] != '0;
        assign range_found[k] = window_found[k] && vref_width[k] != '0;
        assign usable[k] = range_found[k] && vref_low[k] != 7'd0 && vref_high[k] != 7'd127;
    end

    // SEQUENCE
    // Only a delay window with both edges inside 0..255 counts, and the widest over the Vref grid is
    // kept. Vref is then scanned over the whole ladder with each DQ at the centre of its window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            fine         <= 1'b0;
            grid_index   <= '0;
            vref         <= '0;
            delay        <= '0;
            settle_count <= '0;
            active       <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            vref_write   <= '0;
            delay_write  <= '0;
            window_write <= 1'b0;
            in_run       <= '0;
            for (int k = 0; k < DQ; k++) begin
                run_start[k]  <= '0;
                best_start[k] <= '0;
                best_end[k]   <= '0;
                best_width[k] <= '0;
                centre[k]     <= '0;
                vref_start[k] <= '0;
                vref_low[k]   <= '0;
                vref_high[k]  <= '0;
                vref_width[k] <= '0;
            end
        end else begin
            done         <= 1'b0;
            vref_write   <= '0;
            delay_write  <= '0;
            window_write <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state        <= SETTLE;
                    active       <= 1'b1;
                    fine         <= 1'b0;
                    grid_index   <= '0;
                    vref         <= grid_first;
                    delay        <= '0;
                    settle_count <= dwell;
                    in_run       <= '0;
                    for (int k = 0; k < DQ; k++) begin
                        best_start[k] <= '0;
                        best_end[k]   <= '0;
                        best_width[k] <= '0;
                        vref_low[k]   <= '0;
                        vref_high[k]  <= '0;
                        vref_width[k] <= '0;
                    end
                end

                SETTLE: begin
                    if (settle_count == '0) state <= REQUEST;
                    else                    settle_count <= settle_count - 1'b1;
                end

                REQUEST: if (burst_started) state <= RECEIVE;

                RECEIVE: if (burst_finished) begin
                    state <= NEXT;
                    for (int k = 0; k < DQ; k++) begin
                        if (!fine) begin
                            if (burst_clean[k] && !in_run[k]) begin
                                in_run[k]    <= 1'b1;
                                run_start[k] <= delay;
                            end else if (!burst_clean[k] && in_run[k]) begin
                                in_run[k] <= 1'b0;
                                if (run_start[k] != '0 && 9'(delay - run_start[k]) > best_width[k]) begin
                                    best_width[k] <= 9'(delay - run_start[k]);
                                    best_start[k] <= run_start[k];
                                    best_end[k]   <= delay - 1'b1;
                                end
                            end
                        end else begin
                            if (burst_clean[k] && !in_run[k]) begin
                                in_run[k]     <= 1'b1;
                                vref_start[k] <= vref;
                                if (vref_width[k] == '0) begin
                                    vref_width[k] <= 8'd1;
                                    vref_low[k]   <= vref;
                                    vref_high[k]  <= vref;
                                end
                            end else if (burst_clean[k] && in_run[k]) begin
                                if (8'(vref - vref_start[k]) + 8'd1 > vref_width[k]) begin
                                    vref_width[k] <= 8'(vref - vref_start[k]) + 8'd1;
                                    vref_low[k]   <= vref_start[k];
                                    vref_high[k]  <= vref;
                                end
                            end else if (!burst_clean[k]) begin
                                in_run[k] <= 1'b0;
                            end
                        end
                    end
                end

                NEXT: begin
                    state <= REQUEST;
                    if (!fine) begin
                        if (delay != 8'd255) begin
                            delay <= delay + 1'b1;
                        end else begin
                            // a run still open at code 255 has no upper edge
                            in_run <= '0;
                            if (grid_index != grid_last) begin
                                grid_index   <= grid_index + 1'b1;
                                vref         <= vref + 7'(grid_step);
                                delay        <= '0;
                                state        <= SETTLE;
                                settle_count <= dwell;
                            end else begin
                                fine         <= 1'b1;
                                vref         <= '0;
                                state        <= SETTLE;
                                settle_count <= dwell;
                                for (int k = 0; k < DQ; k++) begin
                                    centre[k] <= 8'((9'(best_start[k]) + 9'(best_end[k])) >> 1);
                                end
                            end
                        end
                    end else if (vref != 7'd127) begin
                        vref         <= vref + 1'b1;
                        state        <= SETTLE;
                        settle_count <= dwell;
                    end else begin
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    state        <= IDLE;
                    active       <= 1'b0;
                    done         <= 1'b1;
                    fail         <= usable != '1;
                    vref_write   <= range_found;
                    delay_write  <= window_found;
                    window_write <= 1'b1;
                end

                default: state <= IDLE;
            endcase

            if (abort && state != IDLE) begin
                state  <= IDLE;
                active <= 1'b0;
            end
        end
    end

endmodule
