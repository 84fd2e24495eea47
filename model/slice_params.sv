class slice_params;

    string path;
    string corner;
    real   value[string];

    // A file written by the ZQ bench holds the ZQ items alone, so zq_only checks just those.
    function new(string path, string corner, bit zq_only = 0);
        this.path = path;
        this.corner = corner;
        read_file();
        if (zq_only) check_zq_keys();
        else check_keys();
    endfunction

    function void check_zq_keys();
        real unused[];
        void'(get("vdd"));
        void'(get("zq_vmid"));
        void'(get("zqcmp_offset"));
        read_table("rrep_pu", 64, unused);
        read_table("rrep_pd", 64, unused);
    endfunction

    function void fail(string message);
        $fatal(1, "model parameters %s: %s", path, message);
    endfunction

    // TOKENS
    static function bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    static function void split(string line, ref string tokens[$]);
        string token;
        tokens.delete();
        token = "";
        for (int i = 0; i < line.len(); i++) begin
            if (is_space(line.getc(i))) begin
                if (token.len() > 0) tokens.push_back(token);
                token = "";
            end else begin
                token = {token, string'(line.getc(i))};
            end
        end
        if (token.len() > 0) tokens.push_back(token);
    endfunction

    static function bit is_number(string text);
        int i;
        int digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
        while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
            while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // FILE
    function void read_file();
        int    fd;
        int    number;
        string line;
        string tokens[$];
        string file_corner;
        string lowered;

        fd = $fopen(path, "r");
        if (fd == 0) fail("cannot open the file");
        number = 0;
        file_corner = "";
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            split(line, tokens);
            if (tokens.size() == 0 || tokens[0].getc(0) == "#") continue;

            if (tokens[0] == "corner") begin
                if (tokens.size() != 2) fail($sformatf("line %0d: corner line must be 'corner NAME'", number));
                file_corner = tokens[1];
                continue;
            end

            if (tokens.size() != 3)
                fail($sformatf("line %0d is not 'key value bench': %s", number, line));
            lowered = tokens[1].tolower();
            if (lowered == "nan" || lowered == "+nan" || lowered == "-nan")
                fail($sformatf("line %0d: %s is NaN", number, tokens[0]));
            if (!is_number(tokens[1]))
                fail($sformatf("line %0d: value of %s is not a number: %s", number, tokens[0], tokens[1]));
            if (value.exists(tokens[0]))
                fail($sformatf("line %0d: %s is given twice", number, tokens[0]));
            value[tokens[0]] = tokens[1].atoreal();
        end
        $fclose(fd);

        if (number == 0) fail("empty file");
        if (file_corner == "") fail("no corner line");
        if (file_corner != corner)
            fail($sformatf("written at corner %s, asked for %s", file_corner, corner));
    endfunction

    // ACCESS
    function real get(string key);
        if (!value.exists(key)) fail($sformatf("missing key %s", key));
        return value[key];
    endfunction

    function int count(string key);
        real number;
        number = get(key);
        if (number != $floor(number) || number < 1)
            fail($sformatf("%s = %g is not a positive count", key, number));
        return int'(number);
    endfunction

    function void read_table(string name, int size, ref real items[]);
        items = new[size];
        for (int i = 0; i < size; i++) items[i] = get($sformatf("%s_%0d", name, i));
    endfunction

    function void check_keys();
        string scalars[$];
        real   unused[];

        scalars = '{"vdd", "temp", "ui", "char_zqpd", "char_zqpu", "zq_vmid", "zqcmp_offset",
                    "pad_high", "pad_low", "ser_latency", "tx_pad_delay", "strobe_to_gate",
                    "gate_latency", "dt_edge", "pre_vref", "pre_cm", "pre_delay", "vref_tau",
                    "vref_wake", "bias_wake", "odt_wake", "samp_tsample", "samp_aperture",
                    "samp_tcq", "ff_setup", "strobe_flight", "strobe_polarity",
                    "first_pulse_loss"};
        foreach (scalars[i]) void'(get(scalars[i]));

        if (value.exists("n_drift") || value.exists("drift_code_0") || value.exists("drift_per_c_0")
                || value.exists("drift_per_v_0")) begin
            real codes[];
            if (count("n_drift") < 2) fail("the drift table needs two codes or more");
            read_table("drift_code", count("n_drift"), codes);
            read_table("drift_per_c", count("n_drift"), unused);
            read_table("drift_per_v", count("n_drift"), unused);
            if (codes[0] != 0) fail("the drift table must start at delay code 0");
            for (int i = 1; i < codes.size(); i++)
                if (codes[i] <= codes[i - 1]) fail("drift_code must rise from entry to entry");
        end

        if (get("ui") <= 0 || get("dt_edge") <= 0 || get("vdd") <= 0)
            fail("ui, dt_edge and vdd must be positive");
        if (count("n_dly") != 256) fail($sformatf("n_dly is %0d, the delay code has 256 values", count("n_dly")));

        foreach (scalars[i]) begin
            real number;
            number = get(scalars[i]);
            if (number != number) fail($sformatf("%s is NaN", scalars[i]));
        end

        // tables
        read_table("rpd", 64, unused);
        read_table("rpu", 64, unused);
        read_table("rrep_pu", 64, unused);
        read_table("rrep_pd", 64, unused);
        read_table("vref_tap", 128, unused);
        read_table("edge_fall", count("n_edge"), unused);
        read_table("edge_rise", count("n_edge"), unused);
        read_table("xtalk_fall", count("n_edge"), unused);
        read_table("xtalk_rise", count("n_edge"), unused);
        read_table("pre_dc_x", count("n_pre_dc"), unused);
        read_table("pre_dc_y", count("n_pre_dc"), unused);
        read_table("pre_pole_re", count("n_pre_pole"), unused);
        read_table("pre_pole_im", count("n_pre_pole"), unused);
        if (value.exists("n_pre_zero") && get("n_pre_zero") > 0) begin
            read_table("pre_zero_re", count("n_pre_zero"), unused);
            read_table("pre_zero_im", count("n_pre_zero"), unused);
        end else void'(get("n_pre_zero"));
        read_table("trim_code", count("n_trim"), unused);
        read_table("trim_shift", count("n_trim"), unused);
        read_table("strobe_tap_rise", 8, unused);
        read_table("strobe_tap_fall", 8, unused);
        read_table("dly_rise", 256, unused);
        read_table("dly_fall", 256, unused);
    endfunction

endclass
