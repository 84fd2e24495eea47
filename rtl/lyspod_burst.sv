// Runs one read burst: announcement word, data words, strobe gate, receive tail and re-arm.
module lyspod_burst (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,             // start a burst when ready
    input  logic        counted,        // the burst belongs to the PRBS run
    input  logic [6:0]  burst_length,   // words, 0 is taken as 1
    input  logic        three_words,    // gate training runs bursts of three words
    input  logic [5:0]  gate_open,      // UI into the announcement word
    input  logic [5:0]  latency,        // decisions dropped before the first word
    input  logic        received_all,   // every DQ has its words
    input  logic        checked_all,    // every DQ has accounted for its words
    output logic        ready,
    output logic        started,        // pulse with the announcement word
    output logic        finished,       // pulse once the burst is checked and re-armed
    output logic        burst_counted,
    output logic [6:0]  burst_words,
    output logic [5:0]  burst_latency,  // latency of this burst, held for the deserialisers' framing plans
    output logic        close,          // pulse, missing words are lost from here on
    output logic        arm_n,          // deserialiser and FIFO re-arm, active low
    output logic        read_clear,
    output logic        advance,        // next word is burst data
    output logic        tx_burst,
    output logic        burst_next,
    output logic [15:0] gate_word
);

    typedef enum logic [2:0] {READY, SEND, TAIL, CHECK, REARM} state_t;

    // Gate close in UI from the announcement word: g + 16 BL + 28 (2 tCK static, 6 tCK toggling
    // preamble, BL words, 6 tCK toggling and the middle of the 2 tCK static postamble).
    localparam int CLOSE_OFFSET = 28;
    // Words after the close word before the sampler clocks are known to be still.
    localparam int STILL_WORDS = 4;
    // Words after the close word after which a word not yet received is counted as lost.
    localparam int LOST_WORDS = 8;
    localparam int REARM_WORDS = 2;

    (* fsm_encoding = "none" *) state_t     state;
    logic [7:0]  word_index;
    logic [7:0]  next_index;
    logic [5:0]  open_ui;
    logic [11:0] close_ui;
    logic [7:0]  close_word;
    logic [1:0]  rearm_count;
    logic [6:0]  length;
    logic [15:0] gate_next;
    logic        sending_next;

    assign length = three_words ? 7'd3 : (burst_length == '0) ? 7'd1 : burst_length;
    assign close_word = close_ui[11:4];
    assign ready = state == READY;
    assign next_index = (state == READY) ? 8'd0 : word_index + 1'b1;
    assign sending_next = (state == READY && go) || state == SEND || state == TAIL;
    assign advance = (state == SEND) && next_index != 8'd0 && next_index <= {1'b0, burst_words};

    // GATE WORD
    // UI i of word w is open from the opening's word and bit on, and up to the close's word and bit. The
    // announcement word (w = 0) lies wholly before the close.
    always_comb begin
        logic [5:0]  opening;
        logic [15:0] from_open, before_close;
        logic        open_word, after_open, close_word_now, before_close_word;
        opening = (state == READY) ? gate_open : open_ui;
        open_word = next_index == 8'(opening[5:4]);
        after_open = next_index > 8'(opening[5:4]);
        close_word_now = state != READY && next_index == close_word;
        before_close_word = state == READY || next_index < close_word;
        for (int i = 0; i < 16; i++) begin
            from_open[i]    = 4'(i) >= opening[3:0];
            before_close[i] = 4'(i) < close_ui[3:0];
        end
        gate_next = {16{sending_next}}
                  & ({16{after_open}} | ({16{open_word}} & from_open))
                  & ({16{before_close_word}} | ({16{close_word_now}} & before_close));
    end

    // SEQUENCE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= READY;
            burst_words   <= 7'd1;
            burst_counted <= 1'b0;
            rearm_count   <= '0;
            arm_n         <= 1'b0;
            read_clear    <= 1'b1;
            started       <= 1'b0;
            finished      <= 1'b0;
            close         <= 1'b0;
        end else begin
            started  <= 1'b0;
            finished <= 1'b0;
            close    <= 1'b0;
            case (state)
                READY: if (go) begin
                    state         <= SEND;
                    burst_words   <= length;
                    burst_counted <= counted;
                    arm_n         <= 1'b1;
                    read_clear    <= 1'b0;
                    started       <= 1'b1;
                end
                SEND: if (next_index > {1'b0, burst_words}) state <= TAIL;
                TAIL: if (word_index >= close_word + 8'(STILL_WORDS)
                          && (received_all || word_index >= close_word + 8'(LOST_WORDS))) begin
                    state <= CHECK;
                    close <= 1'b1;
                end
                CHECK: if (checked_all && !close) begin
                    state       <= REARM;
                    arm_n       <= 1'b0;
                    read_clear  <= 1'b1;
                    rearm_count <= 2'(REARM_WORDS - 1);
                end
                REARM: if (rearm_count == '0) begin
                    state    <= READY;
                    finished <= 1'b1;
                end else begin
                    rearm_count <= rearm_count - 1'b1;
                end
                default: state <= READY;
            endcase
        end
    end

    // Words, gate and the burst's latency follow the state and need no reset of their own.
    always_ff @(posedge clk) begin
        word_index <= next_index;
        gate_word  <= gate_next;
        burst_next <= state == READY && go;
        tx_burst   <= advance;
        if (state == READY && go) begin
            open_ui    <= gate_open;
            close_ui   <= 12'(gate_open) + 12'(CLOSE_OFFSET) + {1'b0, length, 4'd0};
            burst_latency <= latency;
        end
    end

endmodule
