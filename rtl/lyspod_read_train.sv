// Two-dimensional read training of Vref and strobe delay for every DQ at its own bit latency.
//
// The eight DQ share one update path, which their records in lyspod_ring pass in turn. After each burst
// the update path is applied for eight cycles, once to every DQ.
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
    input  logic [DQ-1:0]     burst_clean,    // no bit error and no missing word, held until the next burst
    input  logic [DQ*2-1:0]   latency_offset, // each DQ's latency offset in force
    // CODES UNDER TEST
    output logic              active,
    output logic              scanning,       // delay_trial applies to every DQ, else the trained delays
    output logic [6:0]        vref_trial,     // the same on every DQ
    output logic [7:0]        delay_trial,
    // RESULT, written into the registers one DQ at a time
    output logic              done,
    output logic              fail,
    output logic [DQ-1:0]     vref_write,     // a passing Vref range was found, even one at a ladder end
    output logic [DQ-1:0]     delay_write,    // a complete delay window was found
    output logic [6:0]        vref_new,
    output logic [7:0]        delay_new,
    output logic [DQ-1:0]     offset_write,   // the DQ moves to the window one UI up or down
    output logic [1:0]        offset_new,
    // RECORDS IN THE RING
    input  logic [$clog2(DQ)-1:0] phase,      // DQ whose record is at place 0
    input  logic [39:0]       here,           // that record
    output logic [39:0]       updated,        // the record after its update
    input  logic [39:0]       shown,          // the record of the DQ read through the registers
    input  logic              ring_taken,     // gate training starts and takes the ring
    output logic [7:0]        window_start,   // first passing delay code of the widest window
    output logic [7:0]        window_width,   // its width in codes, 0 for none
    output logic [6:0]        range_low,      // lowest code of the longest passing Vref run
    output logic [7:0]        range_width     // its length in codes, 0 for none
);

    localparam int PLACE = $clog2(DQ);

    typedef enum logic [3:0] {CLEAR, IDLE, SETTLE, REQUEST, RECEIVE, UPDATE, NEXT, CENTRE, FINISH} state_t;

    typedef struct packed {
        logic       in_run;
        logic [7:0] run_start;         // delay code, or Vref code in the fine scan
        logic [7:0] first_code;        // widest delay window
        logic [7:0] codes;
        logic [6:0] first_vref;        // longest Vref run; in the delay scans the flags below
        logic [7:0] vref_codes;
    } record_t;

    // Flags of the delay scans, kept in first_vref until the Vref scan takes it over
    typedef struct packed {
        logic       moved;             // the DQ moved by one UI, its scans run again
        logic       low_cut;           // a run started at code 0
        logic       high_cut;          // a run was still open at code 255
        logic [3:0] spare;
    } flags_t;

    (* fsm_encoding = "none" *) state_t          state;
    logic [PLACE-1:0] left;            // cycles left in a pass over the ring
    logic             fine;            // 0: delay scans on the coarse Vref grid, 1: Vref scan at the centre
    logic [3:0]       grid_index;
    logic [6:0]       vref;
    logic [7:0]       delay;
    logic [15:0]      settle_count;
    logic [3:0]       grid_last;
    logic             last_code;
    logic             unusable;        // some DQ has no usable window so far in the FINISH pass
    logic             owned;           // the ring holds this training's records
    logic             again;           // some DQ moved, the delay scans run once more
    logic             second_scan;     // the delay scans run for the DQ that moved
    record_t          record;          // the record at place 0
    record_t          next_record;
    /* verilator lint_off UNUSEDSIGNAL */
    record_t          shown_record;    // its scan state is not read
    /* verilator lint_on UNUSEDSIGNAL */
    logic             clean;
    logic [7:0]       run_width;
    logic             longer;
    logic             window_found, range_found, usable;
    flags_t           flags, next_flags;
    logic [1:0]       offset_now;
    logic             scanned;         // the record takes part in this delay scan
    logic             move_up, move_down, cut;

    assign grid_last = (grid_count == '0) ? 4'd0 : grid_count - 1'b1;
    assign burst_go = state == REQUEST;
    assign vref_trial = vref;
    assign delay_trial = delay;
    assign scanning = active && !fine;
    assign last_code = fine ? vref == 7'd127 : delay == 8'd255;

    // UPDATE PATH
    // A delay window counts only with both edges inside 0..255, and the widest over the Vref grid is kept.
    // A run that starts at code 0 or is still open at 255 on any row marks the DQ's window as cut. After
    // the delay scans a cut DQ moves its latency by one, so that its window lies one UI further from that
    // end, and the scans run again for the DQ that moved. A DQ whose window is still cut, or that cannot
    // move, keeps no window and fails, so it never falls back to a narrower row. Vref is then scanned over
    // the whole ladder with each DQ at the centre of its window, and the longest passing run is kept.
    assign record = here;
    assign updated = next_record;
    assign clean = burst_clean[phase];
    assign run_width = fine ? 8'(vref) + 8'd1 - record.run_start : delay - record.run_start;
    assign longer = run_width > (fine ? record.vref_codes : record.codes);
    assign flags = record.first_vref;
    assign offset_now = latency_offset[2*phase +: 2];
    assign scanned = !second_scan || flags.moved;
    assign cut = flags.low_cut || flags.high_cut;
    assign move_up = !flags.moved && flags.low_cut && !flags.high_cut && offset_now != 2'd0;
    assign move_down = !flags.moved && flags.high_cut && !flags.low_cut && offset_now != 2'd3;
    assign offset_new = move_up ? offset_now - 2'd1 : offset_now + 2'd1;

    always_comb begin
        next_record = record;
        next_flags = flags;
        if (state == CLEAR) begin
            next_record = '0;
        end else if (state == UPDATE && !fine && scanned) begin
            if (clean && !record.in_run) begin
                next_record.in_run    = 1'b1;
                next_record.run_start = delay;
            end else if (!clean && record.in_run) begin
                next_record.in_run = 1'b0;
                if (record.run_start == '0) begin
                    next_flags.low_cut = 1'b1;
                end else if (longer) begin
                    next_record.first_code = record.run_start;
                    next_record.codes      = run_width;
                end
            end
            if (last_code) begin
                next_record.in_run = 1'b0;
                if (clean) next_flags.high_cut = 1'b1;
            end
            next_record.first_vref = next_flags;
        end else if (state == CENTRE && (move_up || move_down)) begin
            next_record = '0;
            next_flags = '0;
            next_flags.moved = 1'b1;
            next_record.first_vref = next_flags;
        end else if (state == CENTRE && cut) begin
            next_record.codes = '0;
        end else if (state == UPDATE && fine) begin
            if (clean && !record.in_run) begin
                next_record.in_run    = 1'b1;
                next_record.run_start = 8'(vref);
                if (record.vref_codes == '0) begin
                    next_record.first_vref = vref;
                    next_record.vref_codes = 8'd1;
                end
            end else if (clean && longer) begin
                next_record.first_vref = record.run_start[6:0];
                next_record.vref_codes = run_width;
            end else if (!clean) begin
                next_record.in_run = 1'b0;
            end
        end
    end

    // RESULTS
    assign window_found = record.codes != '0;
    assign range_found  = window_found && record.vref_codes != '0;
    assign usable       = range_found && record.first_vref != '0 && 8'(record.first_vref) + record.vref_codes != 8'd128;
    assign delay_new    = 8'(({1'b0, record.first_code, 1'b0} + 10'(record.codes) - 10'd1) >> 1);
    assign vref_new     = 7'(8'(record.first_vref) + (record.vref_codes >> 1));

    for (genvar k = 0; k < DQ; k++) begin : g_write
        assign delay_write[k]  = state == CENTRE && phase == PLACE'(k) && window_found && !cut;
        assign offset_write[k] = state == CENTRE && phase == PLACE'(k) && (move_up || move_down);
        assign vref_write[k]   = state == FINISH && phase == PLACE'(k) && range_found;
    end

    // WINDOW READ
    assign shown_record = shown;
    assign window_start = owned ? shown_record.first_code : '0;
    assign window_width = owned ? shown_record.codes : '0;
    assign range_low    = owned ? shown_record.first_vref : '0;
    assign range_width  = owned ? shown_record.vref_codes : '0;

    // SEQUENCE
    // The records are cleared by a pass over the ring after reset and at every start. At the end of the
    // delay scans the centre of each DQ's window is written to its delay code, where the Vref scan finds
    // it, and at the end the centre of each Vref run to its Vref code. A time-out therefore keeps the
    // delay codes once the delay scans have ended. The Vref scan starts each record's run count from
    // zero, and the flags left in first_vref are overwritten by its first passing code.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state  <= CLEAR;
            left   <= PLACE'(DQ - 1);
            active <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
            owned  <= 1'b1;
        end else begin
            if (ring_taken) owned <= 1'b0;
            done  <= 1'b0;
            if (state == CLEAR || state == UPDATE || state == CENTRE || state == FINISH) left <= left - 1'b1;
            case (state)
                CLEAR: if (left == '0 && active) state <= SETTLE;
                       else if (left == '0)      state <= IDLE;
                IDLE: if (start) begin
                    state  <= CLEAR;
                    left   <= PLACE'(DQ - 1);
                    active <= 1'b1;
                    owned  <= 1'b1;
                end
                SETTLE:  if (settle_count == '0) state <= REQUEST;
                REQUEST: if (burst_started) state <= RECEIVE;
                RECEIVE: if (burst_finished) begin
                    state <= UPDATE;
                    left  <= PLACE'(DQ - 1);
                end
                UPDATE: if (left == '0) state <= NEXT;
                NEXT: begin
                    left <= PLACE'(DQ - 1);
                    if (!last_code && !fine)                       state <= REQUEST;
                    else if (!last_code || grid_index != grid_last) state <= SETTLE;
                    else if (!fine)                                state <= CENTRE;
                    else                                           state <= FINISH;
                end
                CENTRE: if (left == '0) state <= SETTLE;
                FINISH: if (left == '0) begin
                    state  <= IDLE;
                    active <= 1'b0;
                    done   <= 1'b1;
                    fail   <= unusable || !usable;
                end
                default: state <= IDLE;
            endcase

            if (abort && active) begin
                state  <= IDLE;
                active <= 1'b0;
            end
        end
    end

    always_ff @(posedge clk) begin
        case (state)
            CLEAR: begin
                second_scan  <= 1'b0;
                fine         <= 1'b0;
                grid_index   <= '0;
                vref         <= grid_first;
                delay        <= '0;
                settle_count <= dwell;
            end
            SETTLE: settle_count <= settle_count - 1'b1;
            NEXT: begin
                settle_count <= dwell;
                unusable     <= 1'b0;
                again        <= 1'b0;
                if (!fine && !last_code) begin
                    delay <= delay + 1'b1;
                end else if (!fine && grid_index != grid_last) begin
                    grid_index <= grid_index + 1'b1;
                    vref       <= vref + 7'(grid_step);
                    delay      <= '0;
                end else if (fine && !last_code) begin
                    vref <= vref + 1'b1;
                end
            end
            CENTRE: begin
                if (move_up || move_down) again <= 1'b1;
                if (left == '0 && (again || move_up || move_down) && !second_scan) begin
                    second_scan <= 1'b1;
                    grid_index  <= '0;
                    vref        <= grid_first;
                    delay       <= '0;
                end else if (left == '0) begin
                    fine <= 1'b1;
                    vref <= '0;
                end
            end
            FINISH: unusable <= unusable || !usable;
            default: ;
        endcase
    end

endmodule
