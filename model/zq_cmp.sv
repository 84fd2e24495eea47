class zq_cmp;

    real offset;          // input-referred with swap = 0
    real reference;       // VDD/2 as built

    function new(slice_params p);
        offset = p.get("zqcmp_offset");
        reference = p.get("zq_vmid");
    endfunction

    // The swap exchanges the inputs and the outputs, so only the offset changes sign. With
    // swap = 0 the decision trips at node - reference = offset, as measured.
    function bit decide(real node, bit swap, real supply_scale);
        real difference;
        difference = node - reference * supply_scale;
        return swap ? (difference + offset > 0) : (difference - offset > 0);
    endfunction

endclass
