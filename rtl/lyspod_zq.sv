// Calibrates the termination pull-up and then the driver pull-down against the replica and RZQ.
module lyspod_zq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  settle,       // word clocks after a code change, before the fixed four
    input  logic [15:0] timeout,      // word clocks for the whole calibration
    // REPLICA AND COMPARATOR
    input  logic        zq_q,
    output logic        zq_active,
    output logic        zq_phase,
    output logic [5:0]  zq_code,
    output logic        zq_swap,
    output logic        zq_clk,
    // RESULT
    output logic        pullup_apply,  // zqpu carries pullup_code while the pull-down is searched
    output logic [5:0]  pullup_code,
    output logic        done,
    output logic        fail,
    output logic        write,
    output logic [5:0]  zqpu_new,
    output logic [5:0]  zqpd_new
);

    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

    // The comparator needs one zq_clk edge after the replica settles and the synchroniser two more
    // word clocks, so every wait is four word clocks longer than the register.
    localparam int FIXED_WAIT = 4;

    (* fsm_encoding = "none" *) state_t     state;
    logic [2:0]  bit_index;
    logic [5:0]  found;        // code of the swap = 0 search
    logic [8:0]  wait_count;
    logic [15:0] elapsed;
    logic        q_synced;
    logic        keep;
    logic [5:0]  code_next;
    logic [5:0]  average;
    logic        stuck;

    lyspod_sync q_sync (.clk, .rst_n, .clear(1'b0), .d(zq_q), .q(q_synced));

    // COMPARATOR CLOCK
    // 250 MHz from a toggle flop, running only while the replica is powered.
    always_ff @(posedge clk) begin
        if (!rst_n) zq_clk <= 1'b0;
        else        zq_clk <= zq_active && !zq_clk;
    end

    // DECISION
    // Phase 0: q = 1 means the pull-up is too strong, so the bit is dropped.
    // Phase 1: q = 1 means the pull-down is too weak, so the bit is kept.
    assign keep = zq_phase ? q_synced : !q_synced;
    assign code_next = keep ? zq_code : (zq_code & ~(6'd1 << bit_index));
    // Rounded to nearest, half up, so the two offsets cancel without a half-step bias.
    assign average = 6'((7'(found) + 7'(code_next) + 7'd1) >> 1);
    assign stuck = found == 6'd0 || found == 6'd63 || code_next == 6'd0 || code_next == 6'd63;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= IDLE;
            zq_active    <= 1'b0;
            zq_phase     <= 1'b0;
            zq_code      <= '0;
            zq_swap      <= 1'b0;
            pullup_apply <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            write        <= 1'b0;
        end else begin
            done  <= 1'b0;
            write <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    state        <= SETTLE;
                    zq_active    <= 1'b1;
                    zq_phase     <= 1'b0;
                    zq_swap      <= 1'b0;
                    zq_code      <= 6'b100000;
                    pullup_apply <= 1'b0;
                end

                SETTLE: if (wait_count == '0) state <= DECIDE;

                DECIDE: begin
                    state <= SETTLE;
                    if (bit_index != '0) begin
                        zq_code <= code_next | (6'd1 << (bit_index - 1'b1));
                    end else if (!zq_swap) begin
                        zq_swap <= 1'b1;
                        zq_code <= 6'b100000;
                    end else if (stuck) begin
                        state <= IDLE;
                    end else if (!zq_phase) begin
                        pullup_apply <= 1'b1;
                        zq_phase     <= 1'b1;
                        zq_swap      <= 1'b0;
                        zq_code      <= 6'b100000;
                    end else begin
                        state <= IDLE;
                        write <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // END OF CALIBRATION
            if (state == DECIDE && bit_index == '0 && zq_swap && (stuck || zq_phase)) begin
                done         <= 1'b1;
                fail         <= stuck;
                zq_active    <= 1'b0;
                pullup_apply <= 1'b0;
            end else if (state != IDLE && elapsed >= timeout) begin
                state        <= IDLE;
                done         <= 1'b1;
                fail         <= 1'b1;
                write        <= 1'b0;
                zq_active    <= 1'b0;
                pullup_apply <= 1'b0;
            end
        end
    end

    // Counters and results are loaded before they are read.
    // The pull-up result stays in pullup_code.
    assign zqpu_new = pullup_code;

    always_ff @(posedge clk) begin
        elapsed <= (state == IDLE) ? '0 : elapsed + 1'b1;
        case (state)
            IDLE: if (start) begin
                bit_index  <= 3'd5;
                wait_count <= 9'(settle) + 9'(FIXED_WAIT);
            end
            SETTLE: if (wait_count != '0) wait_count <= wait_count - 1'b1;
            DECIDE: begin
                wait_count <= 9'(settle) + 9'(FIXED_WAIT);
                if (bit_index != '0) begin
                    bit_index <= bit_index - 1'b1;
                end else if (!zq_swap) begin
                    found     <= code_next;
                    bit_index <= 3'd5;
                end else if (!zq_phase) begin
                    pullup_code <= average;
                    bit_index   <= 3'd5;
                end else begin
                    zqpd_new <= average;
                end
            end
            default: ;
        endcase
    end

endmodule
