package hopin_params;

    localparam int KEPT_VALUES = 128;
    localparam int W0_UNITS = 5;

    real w0_anchor_hz[4];
    int  anchor;
    real w0_exponent;
    real gm_w0[KEPT_VALUES];
    real gm_q[KEPT_VALUES];
    real cubic_w0;
    real cubic_q;
    real cubic_sum;
    real alpha[4];
    real tone_vi_v;
    real lim_delay_vi_s[2];
    real lim_delay_bp_s[2];
    real lim_offset_vi_v[2];
    real lim_offset_bp_v[2];
    real lim_gain;

    // words of the line being read
    string words[0:255];
    int    word_count;
    string file_name;
    int    line_number;

    function automatic void split(input string line);
        int start;
        byte character;
        word_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            character = (i < line.len()) ? line[i] : 8'h20;
            if (character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
                if (start >= 0 && word_count < 256) begin
                    words[word_count] = line.substr(start, i - 1);
                    word_count++;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endfunction

    // [+-]digits[.digits][e[+-]digits], with digits on at least one side of the point
    function automatic bit is_number(input string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (text.len() == 0)
            return 0;
        if (text[i] == "+" || text[i] == "-")
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // Icarus reads a method call on an array element as zero, so the word is copied first
    function automatic real number(input int index);
        string text;
        text = words[index];
        if (!is_number(text))
            $fatal(1, "%s:%0d: '%s' after %s is not a number", file_name, line_number, text,
                   words[0]);
        return text.atoreal();
    endfunction

    localparam int KEYS = 15;

    string key_names[KEYS] = '{"w0_anchor_hz", "anchor", "gm_w0", "gm_q", "cubic_w0", "cubic_q",
                               "cubic_sum", "alpha", "tone_vi_v", "lim_delay_vi_s",
                               "lim_delay_bp_s", "lim_offset_vi_v", "lim_offset_bp_v", "lim_gain",
                               "w0_exponent"};
    int key_values[KEYS] = '{4, 1, KEPT_VALUES, KEPT_VALUES, 1, 1, 1, 4, 1, 2, 2, 2, 2, 1, 1};

    function automatic int key_index(input string key);
        for (int i = 0; i < KEYS; i++)
            if (key == key_names[i])
                return i;
        return -1;
    endfunction

    function automatic void store(input int index);
        real value;
        case (index)
            0: for (int i = 0; i < 4; i++) w0_anchor_hz[i] = number(i + 1);
            1: begin
                value = number(1);
                if (value != $floor(value) || value < 0 || value > KEPT_VALUES - 1)
                    $fatal(1, "%s:%0d: anchor %s is not a kept value from 0 to %0d", file_name,
                           line_number, words[1], KEPT_VALUES - 1);
                anchor = int'(value);
            end
            2: for (int i = 0; i < KEPT_VALUES; i++) gm_w0[i] = number(i + 1);
            3: for (int i = 0; i < KEPT_VALUES; i++) gm_q[i] = number(i + 1);
            4: cubic_w0 = number(1);
            5: cubic_q = number(1);
            6: cubic_sum = number(1);
            7: for (int i = 0; i < 4; i++) alpha[i] = number(i + 1);
            8: tone_vi_v = number(1);
            9: for (int i = 0; i < 2; i++) lim_delay_vi_s[i] = number(i + 1);
            10: for (int i = 0; i < 2; i++) lim_delay_bp_s[i] = number(i + 1);
            11: for (int i = 0; i < 2; i++) lim_offset_vi_v[i] = number(i + 1);
            12: for (int i = 0; i < 2; i++) lim_offset_bp_v[i] = number(i + 1);
            13: lim_gain = number(1);
            14: w0_exponent = number(1);
        endcase
    endfunction

    function automatic void check_positive(input string key, input real value);
        if (!(value > 0.0))
            $fatal(1, "%s: %s must be positive, not %g", file_name, key, value);
    endfunction

    // Every key must appear once with exactly its count of values. Only a line whose
    // first word starts with # is a comment, so a stray word anywhere else is an error.
    task automatic load(input string path);
        int fd;
        int index;
        string line;
        string first;
        bit seen[KEYS];
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open the parameter file '%s'", path);
        file_name = path;
        line_number = 0;
        for (int i = 0; i < KEYS; i++)
            seen[i] = 1'b0;
        while ($fgets(line, fd)) begin
            line_number++;
            split(line);
            if (word_count == 0)
                continue;
            first = words[0];
            if (first[0] == "#")
                continue;
            index = key_index(first);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, first);
            if (seen[index])
                $fatal(1, "%s:%0d: %s is given twice", path, line_number, first);
            if (word_count - 1 != key_values[index])
                $fatal(1, "%s:%0d: %s needs %0d values, the line has %0d", path, line_number,
                       first, key_values[index], word_count - 1);
            store(index);
            seen[index] = 1'b1;
        end
        $fclose(fd);

        for (int i = 0; i < KEYS; i++)
            if (!seen[i])
                $fatal(1, "%s: key %s is missing", path, key_names[i]);

        for (int i = 0; i < 4; i++)
            check_positive("w0_anchor_hz", w0_anchor_hz[i]);
        for (int i = 0; i < KEPT_VALUES; i++) begin
            check_positive("gm_w0", gm_w0[i]);
            check_positive("gm_q", gm_q[i]);
        end
        check_positive("tone_vi_v", tone_vi_v);
        check_positive("w0_exponent", w0_exponent);
    endtask

    // tuning law
    function automatic int kept_value(input logic [7:0] code, input logic half);
        return 2 * int'(code[5:0]) + int'(half);
    endfunction

    // The load on bp and lp rises with the tune current, so w0 follows a power of gm a
    // little under one, measured on the transistors at both ends of band 0.
    function automatic real w0_hz(input int band, input int kept);
        return w0_anchor_hz[band] * (gm_w0[kept] / gm_w0[anchor]) ** w0_exponent;
    endfunction

    function automatic real notch_hz(input logic [7:0] code, input logic half);
        return w0_hz(int'(code[7:6]), kept_value(code, half));
    endfunction

    // integrating capacitance of a band at a kept value, gm3 over w0
    function automatic real capacitance(input int band, input int kept);
        return W0_UNITS * gm_w0[kept] / (2.0 * 3.14159265358979323846 * w0_hz(band, kept));
    endfunction

    // q units in gm1 and gm2
    function automatic int q_units(input logic [1:0] q);
        return 8 >> q;
    endfunction

endpackage
