// Receiver preamplifier: DC transfer of the pair, then its normalised poles and zeros.
`timescale 1ps/1fs

module rx_preamp
    import lyspod_model::*;
#(
    parameter int LINES = 8
);

    localparam int SECTIONS = 8;
    localparam int DC_POINTS = 4096;

    real dc_x[];
    real dc_y[];
    real dc_step;         // uniform resampling of the DC transfer
    real dc_fine[DC_POINTS];
    int  dc_points;
    real gain;            // small-signal DC gain at zero input
    real delay;
    real y_limit;
    // second-order sections, y = (b0 + b1 z^-1 + b2 z^-2) / (1 + a1 z^-1 + a2 z^-2) u
    int  sections;
    real b0[SECTIONS];
    real b1[SECTIONS];
    real b2[SECTIONS];
    real a1[SECTIONS];
    real a2[SECTIONS];
    real s1[LINES][SECTIONS];
    real s2[LINES][SECTIONS];

    function automatic void setup(slice_params p, real dt);
        int  n;
        real zero_re[];
        real zero_im[];
        real pole_re[];
        real pole_im[];
        real factors_num[$];   // triples n0 n1 n2, each normalised to 1 at s = 0
        real factors_den[$];

        // DC TRANSFER
        n = p.count("n_pre_dc");
        p.read_table("pre_dc_x", n, dc_x);
        p.read_table("pre_dc_y", n, dc_y);
        for (int i = 1; i < n; i++)
            if (dc_x[i] <= dc_x[i - 1]) p.fail("pre_dc_x must increase");
        dc_step = 0.25e-3;
        dc_points = int'($floor((dc_x[n - 1] - dc_x[0]) / dc_step)) + 1;
        if (dc_points > DC_POINTS) p.fail("pre_dc_x spans more than the model's table holds");
        for (int i = 0; i < dc_points; i++) dc_fine[i] = table_at(dc_x[0] + i * dc_step);
        gain = (table_at(1e-3) - table_at(-1e-3)) / 2e-3;
        y_limit = 0;
        foreach (dc_y[i]) if (dc_y[i] > y_limit) y_limit = dc_y[i]; else if (-dc_y[i] > y_limit) y_limit = -dc_y[i];
        delay = p.get("pre_delay");
        sections = 0;

        // LINEAR PART
        p.read_table("pre_pole_re", p.count("n_pre_pole"), pole_re);
        p.read_table("pre_pole_im", p.count("n_pre_pole"), pole_im);
        if (p.get("n_pre_zero") > 0) begin
            p.read_table("pre_zero_re", p.count("n_pre_zero"), zero_re);
            p.read_table("pre_zero_im", p.count("n_pre_zero"), zero_im);
        end
        factor(p, "pole", pole_re, pole_im, factors_den);
        factor(p, "zero", zero_re, zero_im, factors_num);
        build_sections(p, factors_num, factors_den, dt);
    endfunction

    // Roots become factors of 1 at s = 0: (1 - s/r), or 1 - 2 Re(r)/|r|^2 s + s^2/|r|^2 for a pair.
    function automatic void factor(slice_params p, string kind, real re[], real im[], ref real factors[$]);
        bit used[];
        real magnitude;
        used = new[re.size()];
        foreach (re[i]) begin
            if (used[i]) continue;
            used[i] = 1;
            if (re[i] == 0 && im[i] == 0) p.fail($sformatf("a %s at s = 0 has no normalised form", kind));
            if (kind == "pole" && re[i] >= 0) p.fail("a pole of the preamplifier is not in the left half-plane");
            if (im[i] == 0) begin
                factors.push_back(1.0);
                factors.push_back(-1.0 / re[i]);
                factors.push_back(0.0);
            end else begin
                int partner;
                partner = -1;
                foreach (re[j]) if (!used[j] && partner < 0 && re[j] == re[i] && im[j] == -im[i]) partner = j;
                if (partner < 0) p.fail($sformatf("complex %s %g, %g j has no conjugate", kind, re[i], im[i]));
                used[partner] = 1;
                magnitude = re[i] * re[i] + im[i] * im[i];
                factors.push_back(1.0);
                factors.push_back(-2.0 * re[i] / magnitude);
                factors.push_back(1.0 / magnitude);
            end
        end
    endfunction

    function automatic void build_sections(slice_params p, real num[$], real den[$], real dt);
        int  order_num;
        int  order_den;
        int  used_num[];
        order_num = 0;
        order_den = 0;
        for (int i = 0; i < num.size(); i += 3) order_num += (num[i + 2] != 0) ? 2 : 1;
        for (int i = 0; i < den.size(); i += 3) order_den += (den[i + 2] != 0) ? 2 : 1;
        if (order_num > order_den) p.fail("the preamplifier has more zeros than poles");

        // each pole factor takes the zero factors that fit its order
        used_num = new[num.size() / 3];
        for (int i = 0; i < den.size(); i += 3) begin
            real n0, n1, n2;
            int  room;
            room = (den[i + 2] != 0) ? 2 : 1;
            n0 = 1; n1 = 0; n2 = 0;
            for (int j = 0; j < num.size() / 3; j++) begin
                int order;
                order = (num[3 * j + 2] != 0) ? 2 : 1;
                if (used_num[j] || order > room) continue;
                if (order == 1 && n1 != 0) begin
                    // second real zero in the same section
                    n2 = n1 * num[3 * j + 1];
                    n1 = n1 + num[3 * j + 1];
                end else if (order == 2) begin
                    n1 = num[3 * j + 1];
                    n2 = num[3 * j + 2];
                end else begin
                    n1 = num[3 * j + 1];
                end
                used_num[j] = 1;
                room -= order;
                if (room == 0) break;
            end
            if (sections == SECTIONS) p.fail("the preamplifier has more poles than the model's sections hold");
            add_section(n0, n1, n2, den[i], den[i + 1], den[i + 2], dt);
        end
        foreach (used_num[j]) if (!used_num[j]) p.fail("a zero of the preamplifier found no pole section");
    endfunction

    // H(s) = (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2) by the bilinear rule at step dt
    function automatic void add_section(real n0, real n1, real n2, real d0, real d1, real d2, real dt);
        real k;
        real c0;
        int  i;
        i = sections;
        k = 2.0 / dt;
        if (d2 == 0 && n2 == 0) begin
            c0 = d0 + d1 * k;
            b0[i] = (n0 + n1 * k) / c0;
            b1[i] = (n0 - n1 * k) / c0;
            b2[i] = 0;
            a1[i] = (d0 - d1 * k) / c0;
            a2[i] = 0;
        end else begin
            c0 = d0 + d1 * k + d2 * k * k;
            b0[i] = (n0 + n1 * k + n2 * k * k) / c0;
            b1[i] = (2 * n0 - 2 * n2 * k * k) / c0;
            b2[i] = (n0 - n1 * k + n2 * k * k) / c0;
            a1[i] = (2 * d0 - 2 * d2 * k * k) / c0;
            a2[i] = (d0 - d1 * k + d2 * k * k) / c0;
        end
        for (int k = 0; k < LINES; k++) begin
            s1[k][i] = 0;
            s2[k][i] = 0;
        end
        sections++;
    endfunction

    function automatic real table_at(real x);
        int i;
        if (x <= dc_x[0]) return dc_y[0];
        if (x >= dc_x[dc_x.size() - 1]) return dc_y[dc_y.size() - 1];
        i = 0;
        while (dc_x[i + 1] < x) i++;
        return dc_y[i] + (x - dc_x[i]) * (dc_y[i + 1] - dc_y[i]) / (dc_x[i + 1] - dc_x[i]);
    endfunction

    // Beyond the characterised +-250 mV the pair is taken as fully limited.
    function automatic real dc(real x);
        real position;
        int  i;
        position = (x - dc_x[0]) / dc_step;
        if (position <= 0) return dc_fine[0];
        i = int'($floor(position));
        if (i >= dc_points - 1) return dc_fine[dc_points - 1];
        return dc_fine[i] + (position - i) * (dc_fine[i + 1] - dc_fine[i]);
    endfunction

    // output of line k for input x (pad minus Vref) at the next grid point
    function automatic real step(int k, real x);
        real u;
        real y;
        y = dc(x);
        for (int i = 0; i < sections; i++) begin
            u = y;
            y = b0[i] * u + s1[k][i];
            s1[k][i] = b1[i] * u - a1[i] * y + s2[k][i];
            s2[k][i] = b2[i] * u - a2[i] * y;
        end
        return y;
    endfunction

    // state after a long constant input; every section has unit gain at DC
    function automatic void settle(int k, real x);
        real y;
        y = dc(x);
        for (int i = 0; i < sections; i++) begin
            s2[k][i] = b2[i] * y - a2[i] * y;
            s1[k][i] = b1[i] * y - a1[i] * y + s2[k][i];
        end
    endfunction

endmodule
