`timescale 1ns / 1fs

module hopin_run;

    import hopin_params::*;

    localparam real PERIOD_NS = 25.0;
    localparam int HOLD_OFF = 256;
    localparam int CYCLE_LIMIT = 400;
    localparam real TWO_PI = 2.0 * 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_start = 1'b0;
    logic [1:0] q = 2'd1;
    logic [7:0] code;
    logic       half;
    logic       tone_sel;
    logic       swap;
    logic       lim_en;
    logic       cal_done;

    hopin_model model (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // plusargs
    function automatic string text_plusarg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            text = "";
        return text;
    endfunction

    function automatic real real_plusarg(input string name, input real fallback);
        string text;
        text = text_plusarg(name);
        if (text == "")
            return fallback;
        if (!is_number(text))
            $fatal(1, "+%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic int int_plusarg(input string name, input int fallback, input int least,
                                       input int most);
        real value;
        value = real_plusarg(name, real'(fallback));
        if (value != $floor(value) || value < least || value > most)
            $fatal(1, "+%s must be a whole number from %0d to %0d", name, least, most);
        return int'(value);
    endfunction

    // calibration
    task automatic calibrate();
        real ftone;
        int cycles;
        ftone = real_plusarg("ftone", 0.0);
        if (!(ftone > 0.0))
            $fatal(1, "+ftone=HZ is needed for a calibration");
        model.source.tone_hz = ftone;
        model.source.tone_v = tone_vi_v;

        repeat (4) @(posedge clk);
        #1 enable = 1'b1;
        repeat (HOLD_OFF + 8) @(posedge clk);
        #1 cal_start = 1'b1;
        cycles = 0;
        while (1) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cycles == 4)
                cal_start = 1'b0;
            if (cal_done === 1'b1)
                break;
            if (cycles >= CYCLE_LIMIT)
                $fatal(1, "no cal_done within %0d cycles of cal_start", CYCLE_LIMIT);
        end

        $display("code = %0d", code);
        $display("half = %0d", half);
        $display("cal_cycles = %0d", cycles);
        $display("notch_hz = %.3f", notch_hz(code, half));
    endtask

    // two-tone intermodulation at a fixed code
    // The tones and products are whole multiples of 0.5 MHz, so a record of whole
    // 2 us periods has no leakage and needs no window.
    localparam real SETTLE_S = 2.0e-6;
    localparam real RECORD_UNIT_US = 2.0;
    real bins_hz[4] = '{4.5e6, 5.0e6, 5.5e6, 6.0e6};
    real in_phase[4];
    real quadrature[4];
    bit  recording = 1'b0;
    logic [7:0] held_code;
    logic       held_half;

    always @(model.stepped)
        if (recording)
            foreach (bins_hz[i]) begin
                in_phase[i] += model.sum * $cos(TWO_PI * bins_hz[i] * model.model_time);
                quadrature[i] += model.sum * $sin(TWO_PI * bins_hz[i] * model.model_time);
            end

    function automatic real magnitude(input int i);
        return $sqrt(in_phase[i] * in_phase[i] + quadrature[i] * quadrature[i]);
    endfunction

    task automatic intermodulation();
        real record_us;
        real low_ratio;
        real high_ratio;
        held_code = 8'(int_plusarg("code", -1, 0, 255));
        held_half = 1'(int_plusarg("half", -1, 0, 1));
        record_us = real_plusarg("record_us", RECORD_UNIT_US);
        if (record_us < RECORD_UNIT_US || record_us / RECORD_UNIT_US != $floor(record_us / RECORD_UNIT_US))
            $fatal(1, "+record_us must be a whole multiple of %0.0f", RECORD_UNIT_US);

        // enable stays low, so the FSM holds the signal input selected
        force model.code = held_code;
        force model.half = held_half;
        model.source.signal_v[0] = 0.05;
        model.source.signal_v[1] = 0.05;
        foreach (bins_hz[i]) begin
            in_phase[i] = 0.0;
            quadrature[i] = 0.0;
        end

        #(SETTLE_S * 1.0e9);
        recording = 1'b1;
        #(record_us * 1.0e3);
        recording = 1'b0;

        // each product against the tone beside it
        low_ratio = magnitude(0) / magnitude(1);
        high_ratio = magnitude(3) / magnitude(2);
        $display("im3_dbc = %.3f", 20.0 * $log10((low_ratio > high_ratio) ? low_ratio : high_ratio));
    endtask

    // w0 at every band and kept value
    task automatic linearity();
        real step_pct;
        real largest = 0.0;
        $display("band kept w0_hz step_pct");
        for (int band = 0; band < 4; band++)
            for (int kept = 0; kept < KEPT_VALUES; kept++) begin
                step_pct = (kept == 0) ? 0.0
                         : 100.0 * (w0_hz(band, kept) / w0_hz(band, kept - 1) - 1.0);
                $display("%0d %0d %.3f %.4f", band, kept, w0_hz(band, kept), step_pct);
                if (kept >= 2 && kept % 2 == 0
                    && 100.0 * (w0_hz(band, kept) / w0_hz(band, kept - 2) - 1.0) > largest)
                    largest = 100.0 * (w0_hz(band, kept) / w0_hz(band, kept - 2) - 1.0);
            end
        $display("range_low_hz = %.3f", w0_hz(0, 0));
        $display("range_high_hz = %.3f", w0_hz(3, KEPT_VALUES - 1));
        $display("code_step_max_pct = %.4f", largest);
    endtask

    initial begin
        string params;
        params = text_plusarg("params");
        if (params == "")
            $fatal(1, "+params=FILE is needed");
        load(params);
        q = 2'(int_plusarg("q", 1, 0, 3));

        if ($test$plusargs("linearity"))
            linearity();
        else if ($test$plusargs("im3"))
            intermodulation();
        else
            calibrate();
        $finish(0);
    end

endmodule
