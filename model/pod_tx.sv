class pod_tx;

    real ui;
    real t_fast;          // word edge to the launch of slot 0 (ser16to8 takes the word one 1 GHz cycle late)
    real vdd;
    real pad_high;
    real pad_low;
    real r_channel;       // series resistance that puts the characterised low level where it was measured
    real rpd[];
    real rpu[];
    int  char_zqpd;
    int  char_zqpu;

    function new(slice_params p);
        ui = p.get("ui");
        t_fast = 1e-9;
        vdd = p.get("vdd");
        pad_high = p.get("pad_high");
        pad_low = p.get("pad_low");
        p.read_table("rpd", 64, rpd);
        p.read_table("rpu", 64, rpu);
        char_zqpd = int'(p.get("char_zqpd"));
        char_zqpu = int'(p.get("char_zqpu"));
        if (pad_low <= 0 || pad_low >= vdd) p.fail("pad_low must lie between 0 and vdd");

        // low = vdd (Rpd + Rch) / (Rpd + Rch + Rpu), solved for Rch
        r_channel = (pad_low * (rpd[char_zqpd] + rpu[char_zqpu]) - vdd * rpd[char_zqpd]) / (vdd - pad_low);
        if (r_channel < 0) r_channel = 0;
    endfunction

    function real launch(real t_word, int slot);
        return t_word + t_fast + slot * ui;
    endfunction

    function real low_level(int zqpd, int zqpu);
        real pull_down;
        pull_down = rpd[zqpd] + r_channel;
        return vdd * pull_down / (pull_down + rpu[zqpu]);
    endfunction

    // Edge and crosstalk responses were taken at the char codes, so they scale with the swing.
    function real swing_scale(int zqpd, int zqpu);
        return (vdd - low_level(zqpd, zqpu)) / (vdd - low_level(char_zqpd, char_zqpu));
    endfunction

endclass
