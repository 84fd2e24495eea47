class rx_sampler;

    real trim_code[];
    real trim_shift[];
    real t_sample;        // clock crossing to the effective sampling instant
    real aperture;
    real t_cq;
    real ff_setup;

    function new(slice_params p);
        int n;
        n = p.count("n_trim");
        p.read_table("trim_code", n, trim_code);
        p.read_table("trim_shift", n, trim_shift);
        for (int i = 1; i < n; i++)
            if (trim_code[i] <= trim_code[i - 1] || trim_shift[i] <= trim_shift[i - 1])
                p.fail("trim_code and trim_shift must both increase");
        t_sample = p.get("samp_tsample");
        aperture = p.get("samp_aperture");
        t_cq = p.get("samp_tcq");
        ff_setup = p.get("ff_setup");
    endfunction

    function real shift(real code);
        int n;
        int i;
        n = trim_code.size();
        i = 0;
        if (code <= trim_code[0]) i = 0;
        else if (code >= trim_code[n - 1]) i = n - 2;
        else while (trim_code[i + 1] < code) i++;
        return trim_shift[i] + (code - trim_code[i]) * (trim_shift[i + 1] - trim_shift[i])
                                / (trim_code[i + 1] - trim_code[i]);
    endfunction

    // threshold at the sampler input: trim table plus the sampler's own offset
    function real threshold(int code, real offset);
        return shift(code) + offset;
    endfunction

    // trim code (not rounded) whose shift equals the given one
    function real code_for(real wanted);
        int n;
        int i;
        n = trim_code.size();
        i = 0;
        if (wanted <= trim_shift[0]) i = 0;
        else if (wanted >= trim_shift[n - 1]) i = n - 2;
        else while (trim_shift[i + 1] < wanted) i++;
        return trim_code[i] + (wanted - trim_shift[i]) * (trim_code[i + 1] - trim_code[i])
                              / (trim_shift[i + 1] - trim_shift[i]);
    endfunction

    // aperture as a Simpson average of the input over its width
    function real weigh(real early, real centre, real late);
        return (early + 4 * centre + late) / 6;
    endfunction

endclass
