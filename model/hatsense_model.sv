// hatsense real-number model
`timescale 1ns/1ps

module hatsense_model (
    input  logic       clk,
    input  logic       rst_int,
    input  logic       chop,
    input  logic [5:0] trim,
    input  real        temperature,   // ambient, degrees C
    output logic       bs
);

    localparam real KELVIN    = 273.15;
    localparam real T_REF     = 300.15;
    localparam real T_SPAN    = 100.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam int  NKEYS     = 92;

    // Parameter table
    string  keys   [0:NKEYS-1];
    real    values [0:NKEYS-1];
    bit     found  [0:NKEYS-1];
    string  corner = "";

    real vbe1_c [0:3];
    real vbep_c [0:3];
    real power1_c0, power1_c1, powerp_c0, powerp_c1;
    real rth, ideality;
    real trim_scale [0:63];
    real c_vbe, c_ptat, c_int, c_par;
    real ota_gain, ota_offset, quant_offset, noise_sigma;
    real delta [0:1][0:1];
    real swap_offset, reset_offset;

    integer seed = 1;
    real    noise_scale = 1.0;

    // State and operating point of the cycle
    real  v = 0.0;
    real  residue_step;
    real  tj_1, tj_p, vbe_1, vbe_p, delta_vbe;
    real  step_ptat, step_vbe;
    logic chop_previous = 1'b0;
    bit   loaded = 0;

    function automatic bit is_digit(byte ch);
        return ch >= "0" && ch <= "9";
    endfunction

    // Accept a plain decimal float with an optional exponent
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic int key_index(string name);
        for (int k = 0; k < NKEYS; k++)
            if (keys[k] == name) return k;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[key_index(name)];
    endfunction

    task automatic name_keys;
        int k = 0;
        for (int i = 0; i < 4; i++) begin keys[k] = $sformatf("vbe1_c%0d", i); k++; end
        for (int i = 0; i < 4; i++) begin keys[k] = $sformatf("vbep_c%0d", i); k++; end
        keys[k] = "power1_c0";    k++;
        keys[k] = "power1_c1";    k++;
        keys[k] = "powerp_c0";    k++;
        keys[k] = "powerp_c1";    k++;
        keys[k] = "rth";          k++;
        keys[k] = "ideality";     k++;
        for (int i = 0; i < 64; i++) begin keys[k] = $sformatf("trim_scale_%02d", i); k++; end
        keys[k] = "c_vbe";        k++;
        keys[k] = "c_ptat";       k++;
        keys[k] = "c_int";        k++;
        keys[k] = "c_par";        k++;
        keys[k] = "ota_gain";     k++;
        keys[k] = "ota_offset";   k++;
        keys[k] = "quant_offset"; k++;
        keys[k] = "noise_sigma";  k++;
        for (int b = 0; b < 2; b++)
            for (int c = 0; c < 2; c++) begin keys[k] = $sformatf("delta_%0d%0d", b, c); k++; end
        keys[k] = "swap_offset";  k++;
        keys[k] = "reset_offset"; k++;
        if (k != NKEYS) $fatal(1, "hatsense_model: key table holds %0d keys, not %0d", k, NKEYS);
        for (int i = 0; i < NKEYS; i++) found[i] = 0;
    endtask

    task automatic read_parameters(string path);
        integer fd, count, index, line_number, cut;
        string  line, name, text, extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "hatsense_model: cannot open parameter file %s", path);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;

            // Drop the comment and skip blank lines
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && cut == line.len()) cut = i;
            line = line.substr(0, cut - 1);
            name = ""; text = ""; extra = "";
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name == "") continue;
            if (count != 2)
                $fatal(1, "hatsense_model: %s line %0d is not 'name value'", path, line_number);

            if (name == "corner") begin
                if (corner != "") $fatal(1, "hatsense_model: %s names its corner twice", path);
                corner = text;
                continue;
            end
            index = key_index(name);
            if (index < 0) $fatal(1, "hatsense_model: unknown key %s in %s", name, path);
            if (found[index]) $fatal(1, "hatsense_model: key %s given twice in %s", name, path);
            if (!is_number(text))
                $fatal(1, "hatsense_model: value '%s' of %s is not a number", text, name);
            values[index] = text.atoreal();
            found[index] = 1;
        end
        $fclose(fd);
        for (int k = 0; k < NKEYS; k++)
            if (!found[k]) $fatal(1, "hatsense_model: key %s missing from %s", keys[k], path);
    endtask

    // Load the parameters at time 0
    initial begin
        string path;
        name_keys();
        if (!$value$plusargs("params=%s", path)) $fatal(1, "hatsense_model: no +params=PATH");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise_scale=%f", noise_scale));
        read_parameters(path);

        for (int i = 0; i < 4; i++) begin
            vbe1_c[i] = value_of($sformatf("vbe1_c%0d", i));
            vbep_c[i] = value_of($sformatf("vbep_c%0d", i));
        end
        power1_c0 = value_of("power1_c0");
        power1_c1 = value_of("power1_c1");
        powerp_c0 = value_of("powerp_c0");
        powerp_c1 = value_of("powerp_c1");
        rth       = value_of("rth");
        ideality  = value_of("ideality");
        for (int i = 0; i < 64; i++) trim_scale[i] = value_of($sformatf("trim_scale_%02d", i));
        c_vbe        = value_of("c_vbe");
        c_ptat       = value_of("c_ptat");
        c_int        = value_of("c_int");
        c_par        = value_of("c_par");
        ota_gain     = value_of("ota_gain");
        ota_offset   = value_of("ota_offset");
        quant_offset = value_of("quant_offset");
        noise_sigma  = value_of("noise_sigma");
        for (int b = 0; b < 2; b++)
            for (int c = 0; c < 2; c++) delta[b][c] = value_of($sformatf("delta_%0d%0d", b, c));
        swap_offset  = value_of("swap_offset");
        reset_offset = value_of("reset_offset");
        if (c_int <= 0.0 || ota_gain <= 0.0)
            $fatal(1, "hatsense_model: c_int and ota_gain must be positive");
        for (int i = 0; i < 64; i++)
            if (trim_scale[i] <= 0.0) $fatal(1, "hatsense_model: trim_scale_%02d must be positive", i);
        if (corner == "") corner = "none";
        $display("model corner=%s seed=%0d noise_scale=%g", corner, seed, noise_scale);
        update_operating_point();
        loaded = 1;
    end

    // VBE of QA at its junction temperature, moved by the trim
    function automatic real vbe_trimmed(bit at_p, real tj);
        real t = (tj - T_REF) / T_SPAN;
        real c0 = at_p ? vbep_c[0] : vbe1_c[0];
        real c1 = at_p ? vbep_c[1] : vbe1_c[1];
        real c2 = at_p ? vbep_c[2] : vbe1_c[2];
        real c3 = at_p ? vbep_c[3] : vbe1_c[3];
        return c0 + t * (c1 + t * (c2 + t * c3))
               + ideality * BOLTZMANN * tj / CHARGE * $ln(trim_scale[trim]);
    endfunction

    // Charge is conserved at vinv, so C_par leaves the leak alone
    function automatic real g_s(real c_s);
        return 1.0 - c_s / (c_int * ota_gain);
    endfunction

    function automatic real h_s(real c_s);
        return 1.0 - (c_int + c_s + c_par) / (c_int * ota_gain);
    endfunction

    // Self-heating, VBE_1, delta VBE and the residue step
    task automatic update_operating_point;
        real t_ambient = (temperature + KELVIN - T_REF) / T_SPAN;
        tj_1 = temperature + KELVIN + rth * (power1_c0 + power1_c1 * t_ambient);
        tj_p = temperature + KELVIN + rth * (powerp_c0 + powerp_c1 * t_ambient);
        vbe_1 = vbe_trimmed(1'b0, tj_1);
        vbe_p = vbe_trimmed(1'b1, tj_p);
        delta_vbe = vbe_p - vbe_1;
        step_ptat = h_s(c_ptat) * (c_ptat / c_int) * delta_vbe;
        step_vbe  = h_s(c_vbe) * (c_vbe / c_int) * vbe_1;
        residue_step = step_ptat + step_vbe;
    endtask

    // Box-Muller on the seeded $random
    function automatic real gaussian();
        real u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        real u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Decide at the rising edge on the held state, with the chop of the
    // previous cycle because a flip's swap comes after this decision
    initial bs = 1'b0;
    always @(posedge clk)
        if (loaded) bs <= (v > quant_offset) ^ chop_previous;

    // Reset, swap and transfer of the cycle. rst_int and chop are taken here,
    // in ph1, because the reset and the C_int swap act before the transfer.
    always @(negedge clk) begin : transfer
        real chop_sign, b, c_s;
        if (!loaded) disable transfer;
        update_operating_point();

        // Reset in cycle 0, mirror v about vg at the chop flip, each with the
        // offset that the switches leave
        if (rst_int) v = 0.0;
        if (chop != chop_previous) v = -v + swap_offset;
        chop_previous = chop;

        // Transfer C_ptat (b = 0) or C_vbe (b = 1)
        chop_sign = chop ? -1.0 : 1.0;
        b   = bs ? 1.0 : 0.0;
        c_s = bs ? c_vbe : c_ptat;
        v = g_s(c_s) * v
            + h_s(c_s) * (chop_sign * (1.0 - b) * (c_ptat / c_int) * delta_vbe
                          - chop_sign * b * (c_vbe / c_int) * vbe_1
                          + (c_s / c_int) * ota_offset)
            + delta[bs][chop] + (rst_int ? reset_offset : 0.0)
            + noise_sigma * noise_scale * gaussian();
    end

endmodule
