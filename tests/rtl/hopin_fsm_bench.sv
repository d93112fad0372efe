`timescale 1ns / 1fs

module hopin_fsm_bench;

    import hopin_params::*;

    localparam real PERIOD_NS = 25.0;
    localparam int HOLD_OFF = 256;
    localparam int CYCLE_LIMIT = 300;
    localparam int GIVE_UP = 400;
    localparam real OFFSET_3SIGMA = 2.0e-3;

    // The kept notch may miss the tone by half a step and this fraction of the tone: the
    // compression of the w0 cells by the calibration tone (0.02% with the synthetic cubic
    // term) and the model's own step and interpolation error (under 0.001%), with room to
    // spare. The bend of the tuning law between the codes that the two searches reach
    // under a limiter offset is left out, because it is an error of the calibration itself.
    localparam real RESIDUAL = 5.0e-4;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_start = 1'b0;
    logic [1:0] q = 2'd1;
    wire  [7:0] code;
    wire        half;
    wire        tone_sel;
    wire        swap;
    wire        lim_en;
    wire        cal_done;

    hopin_model model (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int cases = 0;
    int failures = 0;
    int tone_sel_rises = 0;
    int cal_done_rises = 0;

    longint cycle = 0;
    longint enabled_at;
    longint started_at;

    always @(posedge clk) cycle++;
    always @(posedge tone_sel) tone_sel_rises++;
    always @(posedge cal_done) cal_done_rises++;

    task automatic report(input bit ok, input string text);
        cases++;
        if (!ok)
            failures++;
        $display("%s %s", ok ? "pass" : "FAIL", text);
    endtask

    // stimulus
    // The offsets belong to limiter A and limiter B, and the swap exchanges the sources
    // that each one sees.
    task automatic set_offsets(input real offset_a, input real offset_b);
        lim_offset_vi_v[0] = offset_a;
        lim_offset_bp_v[0] = offset_b;
        lim_offset_vi_v[1] = offset_b;
        lim_offset_bp_v[1] = offset_a;
    endtask

    task automatic set_delays(input real delay_a, input real delay_b);
        lim_delay_vi_s[0] = delay_a;
        lim_delay_bp_s[0] = delay_b;
        lim_delay_vi_s[1] = delay_b;
        lim_delay_bp_s[1] = delay_a;
    endtask

    task automatic set_tone(input real hz, input real volts);
        model.source.tone_hz = hz;
        model.source.tone_v = volts;
    endtask

    task automatic power_up(input bit start_level);
        @(negedge clk);
        enable = 1'b0;
        cal_start = start_level;
        repeat (4) @(negedge clk);
        enable = 1'b1;
    endtask

    task automatic pulse_start(input int length);
        @(negedge clk);
        cal_start = 1'b1;
        repeat (length) @(negedge clk);
        cal_start = 1'b0;
    endtask

    // clock cycles from a cal_start rise to the next cal_done rise, or -1
    task automatic calibrate(output int cycles);
        int rises;
        @(negedge clk);
        cal_start = 1'b1;
        rises = cal_done_rises;
        cycles = 0;
        while (cal_done_rises == rises && cycles < GIVE_UP) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cycles == 4)
                cal_start = 1'b0;
        end
        cal_start = 1'b0;
        if (cal_done_rises == rises)
            cycles = -1;
    endtask

    // judging
    function automatic real half_step_hz(input logic [7:0] value, input logic step);
        int band = int'(value[7:6]);
        int kept = kept_value(value, step);
        real below = (kept > 0) ? w0_hz(band, kept) - w0_hz(band, kept - 1) : 0.0;
        real above = (kept < KEPT_VALUES - 1) ? w0_hz(band, kept + 1) - w0_hz(band, kept) : 0.0;
        return (below > above) ? below : above;
    endfunction

    function automatic bit idle();
        return tone_sel === 1'b0 && lim_en === 1'b0 && swap === 1'b0 && cal_done === 1'b1;
    endfunction

    function automatic bit notch_met(input real tone_hz);
        real error = notch_hz(code, half) - tone_hz;
        if (error < 0.0)
            error = -error;
        return error <= half_step_hz(code, half) + RESIDUAL * tone_hz;
    endfunction

    function automatic string outcome(input real tone_hz, input int cycles);
        return $sformatf("band %0d code %0d half %0d, notch %.4f MHz, error %.4f%% of %.4f%%, %0d cycles",
                         code[7:6], code[5:0], half, notch_hz(code, half) / 1.0e6,
                         100.0 * (notch_hz(code, half) - tone_hz) / tone_hz,
                         100.0 * (half_step_hz(code, half) / tone_hz + RESIDUAL), cycles);
    endfunction

    // one calibration, judged on the kept notch
    task automatic tone_case(input string name, input real tone_hz);
        int cycles;
        set_tone(tone_hz, tone_vi_v);
        calibrate(cycles);
        report(cycles > 0 && cycles <= CYCLE_LIMIT && notch_met(tone_hz) && idle(),
               $sformatf("%s, tone %.4f MHz: %s", name, tone_hz / 1.0e6, outcome(tone_hz, cycles)));
        repeat (5) @(posedge clk);
    endtask

    // one calibration that must end at a given code
    task automatic code_case(input string name, input real tone_hz, input logic [7:0] expected,
                             input logic expected_half);
        int cycles;
        set_tone(tone_hz, tone_vi_v);
        calibrate(cycles);
        report(cycles > 0 && cycles <= CYCLE_LIMIT && code === expected && half === expected_half
               && idle(),
               $sformatf("%s, tone %.4f MHz, expected code %0d half %0d: %s", name, tone_hz / 1.0e6,
                         expected, expected_half, outcome(tone_hz, cycles)));
        repeat (5) @(posedge clk);
    endtask

    real amplitude;
    real delay;
    real threshold;
    real tones[3] = '{16.0e6, 20.0e6, 24.0e6};
    real boundary_scales[5] = '{0.97, 0.998, 1.0, 1.002, 1.03};
    real offset_scales[3] = '{0.97, 1.0, 1.03};
    int  cycles;
    int  rises;
    bit  ok;
    string params;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "+params=FILE is needed");
        load(params);
        amplitude = tone_vi_v;
        delay = lim_delay_vi_s[0];

        // tones across the range
        power_up(1'b0);
        repeat (HOLD_OFF + 8) @(posedge clk);
        foreach (tones[i])
            tone_case("tone", tones[i]);

        // range ends, a whole code inside, and beyond
        tone_case("bottom of the range", w0_hz(0, 2));
        tone_case("top of the range", w0_hz(3, KEPT_VALUES - 3));
        code_case("below the range", 0.95 * w0_hz(0, 0), 8'd0, 1'b1);
        code_case("above the range", 1.05 * w0_hz(3, KEPT_VALUES - 1), 8'd255, 1'b1);

        // band boundaries
        // The FSM moves up a band where the tone passes w0 at code BAND_TRIAL of the
        // upper band, half step off. Tones 3% off it lie where 3-sigma offsets make the
        // two orientations choose different bands.
        for (int band = 1; band < 4; band++) begin
            threshold = w0_hz(band, 2 * int'(model.fsm.BAND_TRIAL));
            foreach (boundary_scales[i])
                tone_case($sformatf("band %0d switch x%.3f", band, boundary_scales[i]),
                          threshold * boundary_scales[i]);
            foreach (offset_scales[i]) begin
                set_offsets(OFFSET_3SIGMA, -OFFSET_3SIGMA);
                tone_case($sformatf("band %0d switch x%.3f, offsets +2/-2 mV", band, offset_scales[i]),
                          threshold * offset_scales[i]);
                set_offsets(-OFFSET_3SIGMA, OFFSET_3SIGMA);
                tone_case($sformatf("band %0d switch x%.3f, offsets -2/+2 mV", band, offset_scales[i]),
                          threshold * offset_scales[i]);
            end
            set_offsets(0.0, 0.0);
        end

        // limiter offsets, limiter A then B
        for (int a = -2; a <= 2; a += 1)
            for (int b = -2; b <= 2; b += 4)
                if (a != 0) begin
                    set_offsets(a * 1.0e-3, b * 1.0e-3);
                    tone_case($sformatf("offsets %0d/%0d mV", a, b), 20.0e6);
                end
        foreach (tones[i]) begin
            if (i == 1)
                continue;
            set_offsets(OFFSET_3SIGMA, -OFFSET_3SIGMA);
            tone_case("offsets +2/-2 mV", tones[i]);
            set_offsets(-OFFSET_3SIGMA, OFFSET_3SIGMA);
            tone_case("offsets -2/+2 mV", tones[i]);
        end

        // The law's relative step jumps at each eighth of the codes, so a mean taken in
        // code of two searches that straddle such a jump is not the code of the tone. The tones step
        // by 1.5% over the range to meet the jumps wherever they fall.
        set_offsets(OFFSET_3SIGMA, -OFFSET_3SIGMA);
        for (real tone = 16.0e6; tone < 24.0e6; tone *= 1.015)
            tone_case("offsets +2/-2 mV, 1.5% steps", tone);

        // Q = 0.5 doubles the frequency error of each search
        q = 2'd0;
        foreach (tones[i])
            tone_case("q 0, offsets +2/-2 mV", tones[i]);
        q = 2'd1;
        set_offsets(0.0, 0.0);

        // limiter delays 50 ps apart
        set_delays(delay + 50.0e-12, delay);
        tone_case("limiter A 50 ps slower", 20.0e6);
        set_delays(delay, delay + 50.0e-12);
        tone_case("limiter B 50 ps slower", 20.0e6);
        set_delays(delay, delay);

        // every q setting
        for (int setting = 0; setting < 4; setting++) begin
            if (setting == 1)
                continue;
            q = 2'(setting);
            foreach (tones[i])
                tone_case($sformatf("q %0d", setting), tones[i]);
        end
        q = 2'd1;

        // no tone
        // pd never moves, so the band choice takes band 0 and the code goes to the end of
        // it that the swapped search reached, which depends on the level that pd holds.
        set_tone(20.0e6, 0.0);
        calibrate(cycles);
        report(cycles > 0 && cycles <= CYCLE_LIMIT && idle()
               && ((code === 8'd0 && half === 1'b0) || (code === 8'd63 && half === 1'b1)),
               $sformatf("no tone, pd held at %b: band %0d code %0d half %0d, %0d cycles",
                         model.pd, code[7:6], code[5:0], half, cycles));
        repeat (5) @(posedge clk);

        // cal_start early, during the hold-off
        set_tone(20.0e6, amplitude);
        power_up(1'b0);
        enabled_at = cycle;
        rises = tone_sel_rises;
        repeat (20) @(posedge clk);
        pulse_start(3);
        while (cycle < enabled_at + HOLD_OFF - 2)
            @(posedge clk);
        ok = tone_sel_rises == rises;
        while (cal_done !== 1'b1 && cycle < enabled_at + HOLD_OFF + GIVE_UP)
            @(posedge clk);
        #1;
        report(ok && cal_done === 1'b1 && cycle - enabled_at <= HOLD_OFF + 2 + CYCLE_LIMIT
               && notch_met(20.0e6) && idle(),
               $sformatf("cal_start early, %s search in the hold-off: %s from enable", ok ? "no" : "a",
                         outcome(20.0e6, cycle - enabled_at)));

        // cal_start held high through reset
        power_up(1'b1);
        rises = tone_sel_rises;
        repeat (HOLD_OFF + GIVE_UP) @(posedge clk);
        report(tone_sel_rises == rises && cal_done === 1'b0,
               $sformatf("cal_start held high through reset, %0d searches in %0d cycles",
                         tone_sel_rises - rises, HOLD_OFF + GIVE_UP));
        @(negedge clk);
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        tone_case("first pulse after cal_start held through reset", 20.0e6);

        // two early requests give one calibration
        set_tone(24.0e6, amplitude);
        power_up(1'b0);
        enabled_at = cycle;
        rises = cal_done_rises;
        repeat (20) @(posedge clk);
        pulse_start(3);
        repeat (40) @(posedge clk);
        pulse_start(3);
        wait (cal_done === 1'b1);
        cycles = cycle - enabled_at;
        repeat (GIVE_UP) @(posedge clk);
        report(cal_done_rises == rises + 1 && cycles <= HOLD_OFF + 2 + CYCLE_LIMIT
               && notch_met(24.0e6) && idle(),
               $sformatf("cal_start twice in the hold-off, %0d calibrations: %s from enable",
                         cal_done_rises - rises, outcome(24.0e6, cycles)));

        // a request during a calibration is ignored
        set_tone(16.0e6, amplitude);
        rises = cal_done_rises;
        pulse_start(3);
        started_at = cycle - 3;
        wait (cal_done === 1'b0);
        repeat (100) @(posedge clk);
        pulse_start(3);
        wait (cal_done === 1'b1);
        cycles = cycle - started_at;
        repeat (GIVE_UP) @(posedge clk);
        report(cal_done_rises == rises + 1 && cycles <= CYCLE_LIMIT && notch_met(16.0e6) && idle(),
               $sformatf("cal_start during a calibration, %0d calibrations: %s",
                         cal_done_rises - rises, outcome(16.0e6, cycles)));

        // two calibrations in a row
        tone_case("first of two in a row", 17.0e6);
        tone_case("second of two in a row", 23.0e6);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // Cases are counted by events, so a stuck bench ends here without a figure.
    initial begin
        #20ms;
        $fatal(1, "time limit: the bench did not finish, %0d cases so far", cases);
    end

endmodule
