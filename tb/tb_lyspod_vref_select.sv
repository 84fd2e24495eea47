// Checks that every Vref code selects exactly its own tap through one fine and one coarse select.
module tb_lyspod_vref_select;

    logic [6:0]  code;
    logic [15:0] fine;
    logic [7:0]  coarse;
    int          failures = 0;

    lyspod_vref_select dut (.*);

    initial begin
        for (int value = 0; value < 128; value++) begin
            code = 7'(value);
            #1;
            if (fine != 16'd1 << (value % 16) || coarse != 8'd1 << (value / 16)) begin
                failures++;
                $display("code %0d: fine %b coarse %b", value, fine, coarse);
            end
        end
        $display("codes = 128");
        $display("result = %s", failures == 0 ? "pass" : "fail");
        $finish;
    end

endmodule
