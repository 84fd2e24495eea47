// Runs prbs7 and ser16to8 and writes the half-words and the serial bits they carry.
`timescale 1ps / 1ps
module tb_txvectors;

    logic        clk_fast = 1'b0;
    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [6:0]  seed;
    logic [15:0] word;
    logic [7:0]  d;
    logic        first_half;

    int          words;
    int          seed_arg;
    string       out_name;
    int          out_file;
    int          words_written = 0;
    int          cycles_written = 0;
    bit          word_seen = 1'b0;
    bit          word_enabled = 1'b0;
    logic [15:0] line;
    bit          recording = 1'b0;
    logic [15:0] sent [$];

    prbs7 generator (.clk(clk_word), .rst_n, .en, .freeze(1'b0), .seed, .word);
    ser16to8 splitter (.clk_word, .clk_fast, .rst_n, .word, .d, .first_half);

    // CLOCKS
    always #500 clk_fast = ~clk_fast;
    always @(posedge clk_fast) clk_word <= ~clk_word;

    // ARGUMENTS
    initial begin
        if (!$value$plusargs("words=%d", words)) words = 16;
        if (!$value$plusargs("seed=%d", seed_arg)) seed_arg = 127;
        if (!$value$plusargs("out=%s", out_name)) out_name = "txvectors.txt";
        if (words < 1) $fatal(1, "words must be positive");
        seed = seed_arg[6:0];
        out_file = $fopen(out_name, "w");
        if (out_file == 0) $fatal(1, "cannot open %s", out_name);
        $fdisplay(out_file, "# txvectors words=%0d seed=%0d", words, seed_arg);
        $fdisplay(out_file, "# cycles d0..d7");
    end

    // RESET AND ENABLE
    initial begin
        repeat (3) @(posedge clk_word);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk_word);
        en <= 1'b1;
    end

    // WORDS IN SEND ORDER
    always @(posedge clk_word) if (en) word_enabled <= 1'b1;

    always @(negedge clk_word) begin
        if (word_enabled && words_written < words) begin
            sent.push_back(word);
            words_written++;
            word_seen = 1'b1;
        end
    end

    // HALF-WORDS
    always @(negedge clk_fast) begin
        if (word_seen && first_half) recording = 1'b1;
        if (recording && cycles_written < 2 * words) begin
            for (int k = 0; k < 8; k++) $fwrite(out_file, "%0d", d[k]);
            $fwrite(out_file, "\n");
            cycles_written++;
        end
        if (cycles_written == 2 * words && words_written == words) begin
            $fdisplay(out_file, "# serial");
            foreach (sent[n]) begin
                line = sent[n];
                for (int k = 0; k < 16; k++) $fwrite(out_file, "%0d", line[k]);
                $fwrite(out_file, "\n");
            end
            $fdisplay(out_file, "# end");
            $fclose(out_file);
            $finish;
        end
    end

    // WATCHDOG
    initial begin
        #(2000 * (words + 20));
        $fatal(1, "timed out after %0d of %0d words", words_written, words);
    end

endmodule
