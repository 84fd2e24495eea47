// Vref ladder tap and selector per DQ, with first-order settling.
`timescale 1ps/1fs

module vref_select
    import lyspod_model::*;
#(
    parameter int LINES = 8
);

    real tap[];
    real tau;             // settling after a code step
    real tau_wake;        // settling after the ladder is enabled
    real tau_scale;
    real v0[LINES];
    real t0[LINES];
    real target[LINES];
    real tau_now[LINES];
    int  code[LINES];
    bit  enabled[LINES];
    real supply_scale[LINES];

    function automatic void setup(slice_params p);
        real half_step;
        p.read_table("vref_tap", 128, tap);
        tau = p.get("vref_tau");
        half_step = (tap[127] - tap[0]) / 127 / 2;

        // vref_wake is the time from an empty node to half a step from the lane's Vref
        tau_wake = p.get("vref_wake") / $ln(p.get("pre_vref") / half_step);
        if (tau <= 0 || tau_wake <= 0) p.fail("vref_tau and vref_wake must be positive");
        tau_scale = 1.0;
        for (int k = 0; k < LINES; k++) begin
            v0[k] = 0;
            t0[k] = 0;
            target[k] = 0;
            tau_now[k] = tau;
            code[k] = 0;
            enabled[k] = 0;
            supply_scale[k] = 1.0;
        end
    endfunction

    function automatic real at(int k, real t);
        real age;
        age = (t - t0[k]) / tau_now[k];
        if (age > 40) return target[k];
        if (age < 0) return v0[k];
        return target[k] + (v0[k] - target[k]) * $exp(-age);
    endfunction

    function automatic void update(int k, real t, int new_code, bit new_enabled, real new_supply_scale);
        if (new_code == code[k] && new_enabled == enabled[k] && new_supply_scale == supply_scale[k]) return;
        v0[k] = at(k, t);
        t0[k] = t;
        tau_now[k] = ((new_enabled && !enabled[k]) ? tau_wake : tau) * tau_scale;
        target[k] = new_enabled ? tap[new_code] * new_supply_scale : 0.0;
        code[k] = new_code;
        enabled[k] = new_enabled;
        supply_scale[k] = new_supply_scale;
    endfunction

endmodule
