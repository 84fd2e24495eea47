// Bias and termination settling after idle exit.
`timescale 1ps/1fs

module idle_wake
    import lyspod_model::*;
();

    real bias_tau;
    real odt_tau;
    real bias_on_time;
    real odt_on_time;
    bit  bias_on;
    bit  odt_on;

    function automatic void setup(slice_params p, real preamp_limit);
        // bias_wake ends within 1 mV of the settled output, odt_wake within 1 mV of the pad level
        bias_tau = p.get("bias_wake") / $ln(preamp_limit / 1e-3);
        odt_tau = p.get("odt_wake") / $ln(p.get("vdd") / 1e-3);
        bias_on = 0;
        odt_on = 0;
        bias_on_time = 0;
        odt_on_time = 0;
    endfunction

    function automatic void update(real t, bit rx_en, bit odt_en);
        if (rx_en && !bias_on) bias_on_time = t;
        if (odt_en && !odt_on) odt_on_time = t;
        bias_on = rx_en;
        odt_on = odt_en;
    endfunction

    function automatic real bias(real t);
        real age;
        if (!bias_on) return 0.0;
        age = (t - bias_on_time) / bias_tau;
        return age > 40 ? 1.0 : 1.0 - $exp(-age);
    endfunction

    // With the termination off the pad is taken as discharged.
    function automatic real odt(real t);
        real age;
        if (!odt_on) return 0.0;
        age = (t - odt_on_time) / odt_tau;
        return age > 40 ? 1.0 : 1.0 - $exp(-age);
    endfunction

    function automatic bit settled(real t);
        return bias_on && odt_on && (t - bias_on_time) > 40 * bias_tau && (t - odt_on_time) > 40 * odt_tau;
    endfunction

endmodule
