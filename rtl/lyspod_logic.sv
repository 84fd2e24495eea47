// Logic of the slice: registers, PRBS bursts, receive path, calibrations, training and idle.
module lyspod_logic #(parameter int DQ = 8) (
    input  logic              clk_word,      // 500 MHz word clock
    input  logic              clk_fast,      // 1 GHz, in phase with clk_word
    input  logic              rst_n,         // asynchronous reset, active low
    // REGISTER PORT (word clock)
    input  logic [7:0]        reg_addr,
    input  logic              reg_write,
    input  logic [15:0]       reg_wdata,
    output logic [15:0]       reg_rdata,     // combinational read of reg_addr
    // TRANSMIT
    output logic [DQ*16-1:0]  tx_word,       // DQ k at [16k +: 16], bit 0 first in time
    output logic              tx_burst,      // 1 while tx_word is burst data (registered with tx_word)
    output logic              burst_next,    // 1 one word before the first word of a burst
    output logic [15:0]       gate_word,     // strobe gate, one bit per UI of this word, serialised like data
    // RECEIVER AND TERMINATION CONTROL
    output logic              rx_en,         // receiver bias, Vref ladder
    output logic              odt_en,        // DQ and DQS termination
    output logic              cal,           // preamplifier inputs tied to Vref
    output logic [DQ*7-1:0]   vref_code,
    output logic [DQ*8-1:0]   dly_code,
    output logic [DQ*7-1:0]   trim_even,     // sampler on rx_clk rising
    output logic [DQ*7-1:0]   trim_odd,      // sampler on rx_clkb rising
    output logic [5:0]        zqpd,          // applied driver code
    output logic [5:0]        zqpu,          // applied termination code
    // ZQ CALIBRATION
    output logic              zq_active,     // replica and comparator powered
    output logic              zq_phase,      // 0: pull-up against RZQ, 1: pull-down against the calibrated pull-up
    output logic [5:0]        zq_code,       // code on the replica segment under test
    output logic              zq_swap,       // comparator inputs swapped
    output logic              zq_clk,        // comparator clock, 250 MHz from the word clock
    input  logic              zq_q,          // comparator output
    // SAMPLERS, per DQ on that DQ's own sampler clocks
    input  logic [DQ-1:0]     rx_clk,        // even sampler fires on its rising edge
    input  logic [DQ-1:0]     rx_clkb,       // odd sampler fires on its rising edge
    input  logic [DQ-1:0]     rx_q_even,     // captured on rx_clkb rising
    input  logic [DQ-1:0]     rx_q_odd       // captured on rx_clk rising
);

    // DQ k starts its sequence from seed 0x7f - 23k.
    function automatic logic [6:0] seed(input int k);
        return 7'(7'h7f - 7'(23 * k));
    endfunction

    function automatic logic [7*DQ-1:0] seeds();
        for (int k = 0; k < DQ; k++) seeds[7*k +: 7] = seed(k);
    endfunction

    // REGISTERS
    logic              request_zq, request_offset, request_gate, request_read, request_all, clear;
    logic              prbs_on, idle_request, latency_auto;
    logic [6:0]        burst_length;
    logic [15:0]       t_wake, zq_timeout, train_timeout, vref_dwell;
    logic [7:0]        zq_settle, cal_bursts;
    logic [6:0]        grid_first;
    logic [4:0]        grid_step;
    logic [3:0]        grid_count;
    logic [5:0]        reg_zqpd, reg_zqpu, reg_gate_open, reg_latency;
    logic [DQ*7-1:0]   reg_vref, reg_trim_even, reg_trim_odd;
    logic [DQ*8-1:0]   reg_delay;
    logic [DQ*2-1:0]   reg_offsets;

    // SEQUENCERS
    logic              start_zq, start_offset, start_gate, start_read, abort, timed_out, busy, running;
    logic              zq_done, zq_fail, zq_write, pullup_apply;
    logic [5:0]        pullup_code, zqpu_new, zqpd_new;
    logic              offset_active, offset_done, offset_go, offset_write, offset_railed;
    logic [6:0]        offset_trial, offset_result;
    logic [3:0]        offset_sampler;
    logic              gate_active, gate_searching, gate_done, gate_fail, gate_go, gate_write, latency_write;
    logic [5:0]        gate_trial, gate_new, latency_new;
    logic [7:0]        gate_delay_trial, gate_delay_new;
    logic [DQ-1:0]     gate_delay_write, gate_offset_write;
    logic [1:0]        gate_offset_new, read_offset_new;
    logic              read_active, read_scanning, read_done, read_fail, read_go;
    logic [6:0]        read_vref_trial, read_vref_new, range_low;
    logic [7:0]        read_delay_trial, read_delay_new, window_start, window_width, range_width;
    logic [DQ-1:0]     read_vref_write, read_delay_write, read_offset_write;
    logic [2:0]        window_dq, phase;
    logic [39:0]       record, gate_updated, read_updated, shown;

    // IDLE
    logic              awake, asleep, woke;

    // BURSTS
    logic              burst_ready, burst_started, burst_finished, burst_counted, burst_close;
    logic              run_go, burst_go, advance, arm_n, read_clear;
    logic [6:0]        burst_words;
    logic [5:0]        gate_open_applied, latency_applied;
    logic [5:0]        burst_latency;
    logic [DQ*2-1:0]   offset_applied;
    logic [DQ-1:0]     received_all, checked_all, burst_clean, burst_complete;

    // WORD RESULTS
    logic [DQ-1:0]     event_valid, event_missing, event_stuck, even_first, word_taken;
    logic [DQ-1:0]     event_first;
    logic [DQ*16-1:0]  received, third_word;
    logic [DQ*5-1:0]   event_errors;

    // TRANSMIT
    logic [6:0]        sent_head;
    logic              sent_active;
    logic [15:0]       sent_first;           // DQ 0's word

    // STATISTICS
    logic [DQ*16-1:0]  errors;
    logic [31:0]       bits;
    logic              rx_lost;
    logic [7:0]        exit_errors;

    lyspod_regs #(.DQ(DQ)) regs (
        .clk(clk_word), .rst_n,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .request_zq, .request_offset, .request_gate, .request_read, .request_all, .clear,
        .prbs_on, .idle_request, .latency_auto,
        .burst_length, .t_wake, .zq_timeout, .train_timeout, .vref_dwell, .zq_settle, .cal_bursts,
        .grid_first, .grid_step, .grid_count,
        .zqpd(reg_zqpd), .zqpu(reg_zqpu), .gate_open(reg_gate_open), .rx_latency(reg_latency),
        .latency_offset(reg_offsets),
        .vref(reg_vref), .delay(reg_delay), .trim_even(reg_trim_even), .trim_odd(reg_trim_odd),
        .zq_write, .zqpd_new, .zqpu_new,
        .gate_write, .gate_new, .latency_write, .latency_new,
        .offset_write(gate_offset_write | read_offset_write),
        .offset_new(gate_active ? gate_offset_new : read_offset_new),
        .trim_write(offset_write), .trim_sampler(offset_sampler), .trim_new(offset_result),
        .trim_railed(offset_railed),
        .vref_write(read_vref_write), .vref_new(read_vref_new),
        .delay_write(gate_delay_write | read_delay_write), .delay_new(gate_active ? gate_delay_new : read_delay_new),
        .window_dq, .window_start, .window_width, .range_low, .range_width,
        .busy, .awake, .asleep,
        .zq_done, .zq_fail,
        .gate_done, .gate_fail, .read_done, .read_fail, .train_timed_out(timed_out),
        .rx_lost, .errors, .bits, .exit_errors
    );

    // CALIBRATION AND TRAINING
    lyspod_sequence sequence_control (
        .clk(clk_word), .rst_n, .awake, .hold(idle_request), .train_timeout,
        .request_zq, .request_offset, .request_gate, .request_read, .request_all,
        .start_zq, .start_offset, .start_gate, .start_read,
        .done_zq(zq_done), .done_offset(offset_done), .done_gate(gate_done), .done_read(read_done),
        .abort, .timed_out, .running, .busy
    );

    lyspod_zq zq (
        .clk(clk_word), .rst_n, .start(start_zq), .settle(zq_settle), .timeout(zq_timeout),
        .zq_q, .zq_active, .zq_phase, .zq_code, .zq_swap, .zq_clk,
        .pullup_apply, .pullup_code, .done(zq_done), .fail(zq_fail),
        .write(zq_write), .zqpu_new, .zqpd_new
    );

    lyspod_offset #(.DQ(DQ)) offset (
        .clk(clk_word), .rst_n, .start(start_offset), .abort, .bursts(cal_bursts),
        .burst_go(offset_go), .burst_started, .burst_finished,
        .word_taken, .words(received), .even_first,
        .active(offset_active), .trial(offset_trial), .done(offset_done), .write(offset_write),
        .sampler(offset_sampler), .result(offset_result), .railed(offset_railed)
    );

    lyspod_gate_train #(.DQ(DQ), .SEEDS(seeds())) gate_train (
        .clk(clk_word), .rst_n, .start(start_gate), .abort, .latency_auto,
        .burst_go(gate_go), .burst_started, .burst_finished,
        .burst_complete, .sent_step(advance && sent_active), .third_word,
        .active(gate_active), .searching(gate_searching), .gate_trial, .delay_trial(gate_delay_trial),
        .done(gate_done), .fail(gate_fail), .gate_write, .gate_new, .latency_write, .latency_new,
        .offset_write(gate_offset_write), .offset_new(gate_offset_new),
        .delay_write(gate_delay_write), .delay_new(gate_delay_new),
        .phase, .here(record), .updated(gate_updated)
    );

    lyspod_read_train #(.DQ(DQ)) read_train (
        .clk(clk_word), .rst_n, .start(start_read), .abort, .dwell(vref_dwell),
        .grid_first, .grid_step, .grid_count,
        .burst_go(read_go), .burst_started, .burst_finished, .burst_clean, .latency_offset(reg_offsets),
        .active(read_active), .scanning(read_scanning), .vref_trial(read_vref_trial),
        .delay_trial(read_delay_trial),
        .done(read_done), .fail(read_fail), .vref_write(read_vref_write), .delay_write(read_delay_write),
        .vref_new(read_vref_new), .delay_new(read_delay_new),
        .offset_write(read_offset_write), .offset_new(read_offset_new),
        .phase, .here(record), .updated(read_updated), .shown, .ring_taken(start_gate),
        .window_start, .window_width, .range_low, .range_width
    );

    // The two trainings share one ring of per-DQ records. Gate training holds it while it runs, and each
    // clears it when it starts, so the windows read through the registers are those of the last read
    // training, and read 0 from the start of a gate training until the next read training.
    lyspod_ring #(.DQ(DQ), .WIDTH(40)) records (
        .clk(clk_word), .rst_n, .updated(gate_active ? gate_updated : read_updated), .here(record), .phase,
        .shown_dq(window_dq), .shown
    );

    lyspod_idle idle (
        .clk(clk_word), .rst_n, .request(idle_request), .burst_ready, .calibrating(running), .t_wake,
        .rx_en, .odt_en, .awake, .asleep, .woke
    );

    // APPLIED CODES
    assign zqpd      = reg_zqpd;
    assign zqpu      = pullup_apply ? pullup_code : reg_zqpu;
    assign cal       = offset_active;
    assign trim_even = offset_active ? {DQ{offset_trial}} : reg_trim_even;
    assign trim_odd  = offset_active ? {DQ{offset_trial}} : reg_trim_odd;
    assign vref_code = read_active ? {DQ{read_vref_trial}} : reg_vref;
    assign dly_code  = gate_searching ? {DQ{gate_delay_trial}} : read_scanning ? {DQ{read_delay_trial}} : reg_delay;
    assign gate_open_applied = gate_active ? gate_trial : reg_gate_open;
    assign latency_applied   = gate_active ? 6'd0 : reg_latency;
    assign offset_applied    = gate_active ? '0 : reg_offsets;

    // BURSTS
    assign run_go = prbs_on && !busy;
    assign burst_go = awake && (run_go || offset_go || gate_go || read_go);

    lyspod_burst burst (
        .clk(clk_word), .rst_n, .go(burst_go), .counted(run_go), .burst_length,
        .three_words(gate_active), .gate_open(gate_open_applied), .latency(latency_applied),
        .received_all(&received_all), .checked_all(&checked_all),
        .ready(burst_ready), .started(burst_started), .finished(burst_finished),
        .burst_counted, .burst_words, .burst_latency, .close(burst_close), .arm_n, .read_clear,
        .advance, .tx_burst, .burst_next, .gate_word
    );

    // TRANSMIT
    // Every DQ sends the one sequence from its own place in it, so neighbours differ. DQ 0 holds the
    // generator, and the other words are fixed functions of its head.
    prbs7 generator (
        .clk(clk_word), .rst_n, .en(1'b1), .freeze(!advance), .seed(seed(0)), .word(sent_first), .head(sent_head),
        .active(sent_active)
    );

    // PER DQ
    for (genvar k = 0; k < DQ; k++) begin : g_dq
        logic [15:0] sent;
        logic        word_next;
        logic [16:0] pairs;
        logic        fifo_valid, fifo_read;
        logic [15:0] fifo_data;
        // The plan is kept as a net, so that synthesis builds the deserialiser's load as a mux at its flops
        // rather than folding the plan's adder into the sampler-clock paths from started, which it cannot
        // know to be quasi-static; folded, they missed the 250 ps sampler period at the slow corner.
        (* keep *) logic [9:0] frame;

        assign received[16*k +: 16] = fifo_data;

        if (k == 0) begin : g_first
            assign sent = sent_first;
        end else begin : g_view
            prbs7_view #(.FROM(seed(0)), .TO(seed(k))) transmit (
                .head(sent_head), .active(sent_active), .word(sent)
            );
        end
        // The driver stays released (all ones) outside bursts.
        assign tx_word[16*k +: 16] = tx_burst ? sent : 16'hffff;

        lyspod_frame framer (
            .latency(burst_latency + 6'(offset_applied[2*k +: 2])), .plan(frame)
        );

        lyspod_deser deser (
            .rx_clk(rx_clk[k]), .rx_clkb(rx_clkb[k]), .rx_q_even(rx_q_even[k]), .rx_q_odd(rx_q_odd[k]),
            .arm_n, .frame, .word_next, .pairs, .even_first(even_first[k])
        );

        lyspod_fifo #(.WIDTH(16)) fifo (
            .write_clk(rx_clk[k]), .write_rst_n(arm_n), .write_next(word_next), .write_data(pairs),
            .write_low(!even_first[k]),
            .sync_clk(clk_fast), .read_clk(clk_word), .read_clear, .read(fifo_read),
            .read_data(fifo_data), .read_valid(fifo_valid), .third(third_word[16*k +: 16])
        );

        lyspod_checker #(.SEED(seed(k))) compare (
            .clk(clk_word), .rst_n, .burst_start(burst_started), .burst_words, .close(burst_close),
            .received_all(received_all[k]), .done(checked_all[k]),
            .rx_valid(fifo_valid), .rx_word(fifo_data), .rx_read(fifo_read),
            .word_taken(word_taken[k]), .event_valid(event_valid[k]), .event_missing(event_missing[k]),
            .event_first(event_first[k]), .event_stuck(event_stuck[k]),
            .event_errors(event_errors[5*k +: 5]),
            .burst_clean(burst_clean[k]), .burst_complete(burst_complete[k])
        );
    end

    lyspod_stats #(.DQ(DQ)) stats (
        .clk(clk_word), .rst_n, .clear, .burst_start(burst_started), .burst_counted, .woke,
        .event_valid, .event_missing, .event_first, .event_stuck, .event_errors,
        .errors, .bits, .rx_lost, .exit_errors
    );

`ifndef SYNTHESIS
    lyspod_idle_checks #(.WIDTH(24 + DQ * 31)) idle_checks (
        .clk(clk_word), .rst_n, .asleep, .awake,
        .codes({reg_zqpd, reg_zqpu, reg_gate_open, reg_latency, reg_offsets, reg_vref, reg_delay, reg_trim_even,
                reg_trim_odd})
    );
`endif

endmodule
