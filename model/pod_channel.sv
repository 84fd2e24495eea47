// Far-pad voltage of each line as a sum of edge responses on the model grid.
`timescale 1ps/1fs

module pod_channel
    import lyspod_model::*;
#(
    parameter int LINES = 8
);

    localparam int SLOTS = 8192;         // pending responses per line, grid points
    localparam int GRID_MAX = 8192;
    localparam int FALL = 0;
    localparam int RISE = 1;
    localparam int XTALK_FALL = 2;
    localparam int XTALK_RISE = 3;

    real    dt;                          // model grid
    real    dt_table;
    int     lines;
    real    swing;                       // pad_high - pad_low at the char codes

    // RESPONSES
    // raw tables at dt_table and their copies on the model grid, each ending where it stays
    // within tolerance of its final value
    real    raw[4][];
    int     active[4];
    real    final_value[4];
    real    grid[4][GRID_MAX];
    int     grid_size[4];

    // LINES
    real    future[LINES][SLOTS];
    real    steps[LINES][SLOTS];
    real    level[LINES];                // settled part of every response that has ended
    longint next_index[LINES];           // next grid point to be taken
    longint busy_until[LINES];           // last grid point that a pending response touches

    function automatic void setup(slice_params p, real dt_grid, int line_count, real level_start);
        string names[4];
        int    n;
        names = '{"edge_fall", "edge_rise", "xtalk_fall", "xtalk_rise"};
        dt = dt_grid;
        lines = line_count;
        dt_table = p.get("dt_edge");
        n = p.count("n_edge");
        // Every response ends exactly on the swing (or on zero for crosstalk). A table that has
        // not quite settled would otherwise leave its residue in the line level at every edge,
        // and millions of edges walk the level away.
        swing = p.get("pad_high") - p.get("pad_low");
        for (int r = 0; r < 4; r++) begin
            p.read_table(names[r], n, raw[r]);
            shape(r, r == FALL ? -swing : (r == RISE ? swing : 0.0), 20e-6);
            if ((raw[r][n - 1] - final_value[r]) > 0.01 * swing || (final_value[r] - raw[r][n - 1]) > 0.01 * swing)
                $display("pod_channel: %s ends %.2f mV from its settled value", names[r],
                         (raw[r][n - 1] - final_value[r]) * 1e3);
        end
        for (int k = 0; k < LINES; k++) begin
            for (int i = 0; i < SLOTS; i++) begin
                future[k][i] = 0;
                steps[k][i] = 0;
            end
            level[k] = level_start;
            next_index[k] = 0;
            busy_until[k] = -1;
        end
    endfunction

    function automatic void shape(int r, real settled, real tolerance);
        int last;
        final_value[r] = settled;
        last = raw[r].size();
        while (last > 1 && raw[r][last - 1] - final_value[r] < tolerance
                         && final_value[r] - raw[r][last - 1] < tolerance) last--;
        active[r] = last;
        grid_size[r] = int'($ceil(last * dt_table / dt)) + 1;
        if (grid_size[r] > GRID_MAX)
            $fatal(1, "pod_channel: a response spans %0d grid points, at most %0d", grid_size[r], GRID_MAX);
        for (int i = 0; i < grid_size[r]; i++) grid[r][i] = at(r, i * dt);
    endfunction

    function automatic real at(int r, real t);
        real position;
        int  i;
        if (t < 0) return 0.0;
        position = t / dt_table;
        i = int'($floor(position));
        if (i >= raw[r].size() - 1) return final_value[r];
        return raw[r][i] + (position - i) * (raw[r][i + 1] - raw[r][i]);
    endfunction

    // RESPONSE OF LINE K TO ONE EDGE LAUNCHED AT launch
    function automatic void add(int k, int r, real launch, real scale);
        real    position;
        longint first;
        longint last;
        longint nearest;
        bit     on_grid;
        position = launch / dt;
        nearest = longint'($floor(position + 0.5));
        first = longint'($ceil(position - 1e-6));
        if (first < next_index[k])
            $fatal(1, "pod_channel: an edge at %g s lands on line %0d after grid point %0d was taken",
                   launch, k, next_index[k]);
        on_grid = (position - nearest < 1e-6) && (nearest - position < 1e-6) && first == nearest;
        last = on_grid ? first + grid_size[r] - 1
                       : longint'($floor((launch + active[r] * dt_table) / dt)) + 1;
        if (last + 1 >= next_index[k] + SLOTS)
            $fatal(1, "pod_channel: a response reaches %0d grid points ahead, the ring holds %0d",
                   last + 1 - next_index[k], SLOTS);
        if (on_grid)
            for (int i = 0; i < grid_size[r]; i++)
                future[k][int'((first + i) & (SLOTS - 1))] += scale * grid[r][i];
        else
            for (longint m = first; m <= last; m++)
                future[k][int'(m & (SLOTS - 1))] += scale * at(r, m * dt - launch);
        steps[k][int'((last + 1) & (SLOTS - 1))] += scale * final_value[r];
        if (last + 1 > busy_until[k]) busy_until[k] = last + 1;
    endfunction

    function automatic void victim(int k, bit rising, real launch, real scale);
        add(k, rising ? RISE : FALL, launch, scale);
    endfunction

    // victim edge on its own line, and each neighbour's copy of it
    function automatic void transition(int k, bit rising, real launch, real scale);
        add(k, rising ? RISE : FALL, launch, scale);
        if (k > 0) add(k - 1, rising ? XTALK_RISE : XTALK_FALL, launch, scale);
        if (k < lines - 1) add(k + 1, rising ? XTALK_RISE : XTALK_FALL, launch, scale);
    endfunction

    function automatic real take(int k);
        int  slot;
        real value;
        slot = int'(next_index[k] & (SLOTS - 1));
        level[k] += steps[k][slot];
        steps[k][slot] = 0;
        value = level[k] + future[k][slot];
        future[k][slot] = 0;
        next_index[k]++;
        return value;
    endfunction

    function automatic bit quiet(int k, longint span);
        return busy_until[k] + span < next_index[k];
    endfunction

    // Only for a stretch with nothing pending: settled ends are folded into the level.
    function automatic void skip_to(int k, longint index);
        longint span;
        int     slot;
        span = index - next_index[k];
        if (span > SLOTS) span = SLOTS;
        for (longint i = 0; i < span; i++) begin
            slot = int'((next_index[k] + i) & (SLOTS - 1));
            level[k] += steps[k][slot];
            steps[k][slot] = 0;
            future[k][slot] = 0;
        end
        next_index[k] = index;
    endfunction

endmodule
