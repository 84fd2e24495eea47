// Reads one parameter file with the model's reader and prints a few derived figures.
`timescale 1ps/1fs

module tb_params;

    import lyspod_model::*;

    initial begin
        string       path;
        string       corner;
        slice_params p;
        pod_tx       tx;
        rx_sampler   sampler;
        strobe_path  strobe;
        real         temp_offset;
        int          code;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "tb_params: +params=FILE is required");
        if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb_params: +corner=NAME is required");
        p = new(path, corner);
        tx = new(p);
        sampler = new(p);
        $display("keys = %0d", p.value.num());
        $display("r_channel_ohm = %.4f", tx.r_channel);
        $display("low_char_v = %.6f", tx.low_level(tx.char_zqpd, tx.char_zqpu));
        $display("swing_scale_char = %.6f", tx.swing_scale(tx.char_zqpd, tx.char_zqpu));
        $display("trim_code_for_zero = %.3f", sampler.code_for(0.0));
        if ($value$plusargs("temp_offset=%f", temp_offset)) begin
            strobe = new(p);
            if (!$value$plusargs("drift_code=%d", code)) code = 0;
            strobe.apply_drift(p, temp_offset, 0);
            $display("drift_shift_ps = %.4f", strobe.drift_shift(code) * 1e12);
        end
        $finish;
    end

endmodule
