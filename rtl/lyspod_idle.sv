// Switches termination and receiver bias off in idle and back on with a wake-up time.
module lyspod_idle (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        request,       // idle wanted
    input  logic        burst_ready,   // no burst in flight
    input  logic        calibrating,   // a calibration or training runs: entry waits for it to end
    input  logic [15:0] t_wake,        // word clocks from the enables to the first burst
    output logic        rx_en,
    output logic        odt_en,
    output logic        awake,         // enables on and settled, bursts may run
    output logic        asleep,
    output logic        woke           // pulse when the wake-up after an idle ends
);

    typedef enum logic [1:0] {WAKE, AWAKE, DRAIN, SLEEP} state_t;

    // Enables fall this many word clocks after the last burst, which closed its gate in the postamble.
    localparam int OFF_DELAY = 2;

    (* fsm_encoding = "none" *) state_t     state;
    logic [15:0] count;
    logic        from_idle;

    assign awake = state == AWAKE;
    assign asleep = state == SLEEP;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state     <= WAKE;
            count     <= '0;
            rx_en     <= 1'b0;
            odt_en    <= 1'b0;
            from_idle <= 1'b0;
            woke      <= 1'b0;
        end else begin
            woke <= 1'b0;
            case (state)
                WAKE: begin
                    rx_en  <= 1'b1;
                    odt_en <= 1'b1;
                    if (count >= t_wake) begin
                        state     <= AWAKE;
                        woke      <= from_idle;
                        from_idle <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // A running calibration ends first, with its bursts, and no new one starts while the
                // request stands (lyspod_sequence), so DRAIN sees none.
                AWAKE: if (request && !calibrating) begin
                    state <= DRAIN;
                    count <= '0;
                end

                DRAIN: begin
                    if (!burst_ready || calibrating)  count <= '0;
                    else if (count != 16'(OFF_DELAY)) count <= count + 1'b1;
                    else begin
                        state  <= SLEEP;
                        rx_en  <= 1'b0;
                        odt_en <= 1'b0;
                    end
                end

                SLEEP: if (!request) begin
                    state     <= WAKE;
                    count     <= '0;
                    from_idle <= 1'b1;
                end

                default: state <= WAKE;
            endcase
        end
    end

endmodule
