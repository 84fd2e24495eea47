class zq_replica;

    real rpu[];
    real rpd[];
    real vdd;
    real rzq;
    bit  rzq_open;

    function new(slice_params p);
        p.read_table("rrep_pu", 64, rpu);
        p.read_table("rrep_pd", 64, rpd);
        vdd = p.get("vdd");
        rzq = 240.0;
        rzq_open = 0;
    endfunction

    // phase 0: pull-up segment at code against RZQ; phase 1: pull-down at code against the pull-up at zqpu
    function real node(bit phase, int code, int zqpu, real supply_scale);
        real supply;
        supply = vdd * supply_scale;
        if (!phase) return rzq_open ? supply : supply * rzq / (rzq + rpu[code]);
        return supply * rpd[code] / (rpd[code] + rpu[zqpu]);
    endfunction

endclass
