// Starts the calibrations one at a time, chains the whole sequence and enforces the training time-out.
//
// A step starts only while the slice is awake and no idle entry is requested, so a request written while
// idle is requested or in effect waits in pending and runs after the exit. A running sequence (one step,
// or the whole chain from ZQ to read training) runs to its end: idle entry waits for running to fall.
module lyspod_sequence (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        awake,
    input  logic        hold,            // idle entry requested: start nothing new
    input  logic [15:0] train_timeout,   // units of 1024 word clocks, per training step
    // REQUESTS FROM THE REGISTER PORT
    input  logic        request_zq,
    input  logic        request_offset,
    input  logic        request_gate,
    input  logic        request_read,
    input  logic        request_all,
    // STEPS
    output logic        start_zq,
    output logic        start_offset,
    output logic        start_gate,
    output logic        start_read,
    input  logic        done_zq,
    input  logic        done_offset,
    input  logic        done_gate,
    input  logic        done_read,
    output logic        abort,
    output logic        timed_out,        // pulse with abort
    output logic        running,          // a step runs; idle entry waits for it
    output logic        busy              // running, or a request waits
);

    typedef enum logic [2:0] {IDLE, ZQ, OFFSET, GATE, READ} state_t;

    (* fsm_encoding = "none" *) state_t     state;
    logic        whole;
    logic [4:0]  pending;      // all, read, gate, offset, zq
    logic [25:0] elapsed;
    logic        step_done;

    assign running = state != IDLE;
    assign busy = running || pending != '0;
    assign step_done = (state == ZQ && done_zq) || (state == OFFSET && done_offset)
                    || (state == GATE && done_gate) || (state == READ && done_read);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= IDLE;
            whole        <= 1'b0;
            pending      <= '0;
            start_zq     <= 1'b0;
            start_offset <= 1'b0;
            start_gate   <= 1'b0;
            start_read   <= 1'b0;
            abort        <= 1'b0;
            timed_out    <= 1'b0;
        end else begin
            start_zq     <= 1'b0;
            start_offset <= 1'b0;
            start_gate   <= 1'b0;
            start_read   <= 1'b0;
            abort        <= 1'b0;
            timed_out    <= 1'b0;
            pending <= pending | {request_all, request_read, request_gate, request_offset, request_zq};

            case (state)
                IDLE: if (awake && !hold) begin
                    if (pending[4]) begin
                        state    <= ZQ;
                        whole    <= 1'b1;
                        start_zq <= 1'b1;
                        pending  <= '0;
                    end else if (pending[0]) begin
                        state    <= ZQ;
                        whole    <= 1'b0;
                        start_zq <= 1'b1;
                        pending[0] <= 1'b0;
                    end else if (pending[1]) begin
                        state        <= OFFSET;
                        whole        <= 1'b0;
                        start_offset <= 1'b1;
                        pending[1]   <= 1'b0;
                    end else if (pending[2]) begin
                        state      <= GATE;
                        whole      <= 1'b0;
                        start_gate <= 1'b1;
                        pending[2] <= 1'b0;
                    end else if (pending[3]) begin
                        state      <= READ;
                        whole      <= 1'b0;
                        start_read <= 1'b1;
                        pending[3] <= 1'b0;
                    end
                end

                ZQ: if (done_zq) begin
                    if (whole) state <= OFFSET;
                    else       state <= IDLE;
                    start_offset <= whole;
                end

                OFFSET: if (done_offset) begin
                    if (whole) state <= GATE;
                    else       state <= IDLE;
                    start_gate <= whole;
                end

                GATE: if (done_gate) begin
                    if (whole) state <= READ;
                    else       state <= IDLE;
                    start_read <= whole;
                end

                READ: if (done_read) state <= IDLE;

                default: state <= IDLE;
            endcase

            // The ZQ search has its own time-out in word clocks.
            if (state != IDLE && state != ZQ && !step_done && elapsed[25:10] >= train_timeout) begin
                state     <= IDLE;
                abort     <= 1'b1;
                timed_out <= 1'b1;
            end
        end
    end

    // Read only while a step runs, and cleared before.
    always_ff @(posedge clk) elapsed <= (state == IDLE || step_done) ? '0 : elapsed + 1'b1;

endmodule
