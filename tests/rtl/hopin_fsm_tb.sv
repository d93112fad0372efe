`timescale 1ns / 1ps

module hopin_fsm_tb;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_start = 1'b0;
    logic       pd = 1'b0;
    logic [7:0] code;
    logic       half;
    logic       tone_sel;
    logic       swap;
    logic       lim_en;
    logic       cal_done;

    hopin_fsm dut (
        .clk(clk),
        .enable(enable),
        .cal_start(cal_start),
        .pd(pd),
        .code(code),
        .half(half),
        .tone_sel(tone_sel),
        .swap(swap),
        .lim_en(lim_en),
        .cal_done(cal_done)
    );

    always #12.5 clk = ~clk;

    // tuning law
    // Four bands of ratio 1.2, each spanning 1.38:1 over the DAC, so that
    // neighbouring bands overlap by 15%.
    localparam real F0 = 12.0;
    localparam real BAND_RATIO = 1.2;
    localparam real DAC_SPAN = 0.38;
    localparam real RESIDUAL = 1.0e-4;

    function automatic real band_base(input int band);
        real base = F0;
        for (int b = 0; b < band; b++)
            base = base * BAND_RATIO;
        return base;
    endfunction

    function automatic real freq(input int band, input real position);
        return band_base(band) * (1.0 + DAC_SPAN * position / 64.0);
    endfunction

    function automatic real kept_freq(input logic [7:0] value, input logic step);
        return freq(int'(value[7:6]), real'(value[5:0]) + 0.5 * step);
    endfunction

    function automatic real step_size(input int band);
        return band_base(band) * DAC_SPAN / 64.0;
    endfunction

    // phase detector model
    // MODEL compares w0 from the tuning law with the tone, which the direct
    // orientation sees raised by offset and the swapped one lowered by it.
    // Swapping the limiters inverts pd. GLITCH is the same with pd wrong on
    // one cycle in four, and the other modes have no tone.
    typedef enum int {MODEL, GLITCH, STUCK_LOW, STUCK_HIGH, ALTERNATE} mode_t;

    mode_t mode = MODEL;
    real tone = 20.0;
    real offset = 0.0;
    int slot = 0;
    logic below;

    always @(negedge clk) begin
        slot = (slot + 1) % 4;
        below = kept_freq(code, half) < tone * (swap ? 1.0 - offset : 1.0 + offset);
        case (mode)
            MODEL: pd <= swap ? ~below : below;
            GLITCH: pd <= (swap ? ~below : below) ^ (slot == 0);
            STUCK_LOW: pd <= 1'b0;
            STUCK_HIGH: pd <= 1'b1;
            ALTERNATE: pd <= slot[0];
        endcase
    end

    int passed = 0;
    int failed = 0;
    int last_cycles = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s (code %0d half %0d done %0d)", name, code, half, cal_done);
        end
    endtask

    task automatic power_up(input bit start_level);
        enable = 1'b0;
        cal_start = start_level;
        repeat (4) @(posedge clk);
        #3 enable = 1'b1;
    endtask

    task automatic pulse_start(input int length);
        #3 cal_start = 1'b1;
        repeat (length) @(posedge clk);
        #3 cal_start = 1'b0;
    endtask

    // cycles from a cal_start rise to cal_done, or -1 after a limit
    task automatic calibrate(output int cycles);
        bit started;
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        #3 cal_start = 1'b1;
        cycles = 0;
        started = 1'b0;
        while (!(started && cal_done) && cycles < 400) begin
            @(posedge clk);
            #1 cycles++;
            if (!cal_done)
                started = 1'b1;
        end
        if (!(started && cal_done))
            cycles = -1;
        cal_start = 1'b0;
    endtask

    // one calibration at a tone, judged on the kept frequency
    task automatic tone_case(input string name, input mode_t pd_mode, input real tone_mhz,
                             input real offset_value);
        int cycles;
        real error_pct;
        real limit_pct;
        mode = pd_mode;
        tone = tone_mhz;
        offset = offset_value;
        calibrate(cycles);
        last_cycles = cycles;
        error_pct = 100.0 * (kept_freq(code, half) - tone) / tone;
        limit_pct = 100.0 * (0.5 * step_size(int'(code[7:6])) / tone + RESIDUAL);
        check(cycles > 0 && cycles <= 300 && error_pct <= limit_pct && error_pct >= -limit_pct
              && !tone_sel && !lim_en && !swap,
              $sformatf("%s, tone %0.4f MHz, offset %0.2f%%: band %0d code %0d half %0d, error %0.3f%% of %0.3f%%, %0d cycles",
                        name, tone_mhz, 100.0 * offset_value, code[7:6], code[5:0], half,
                        error_pct, limit_pct, cycles));
        repeat (5) @(posedge clk);
    endtask

    // one calibration that must end at a given code
    task automatic code_case(input string name, input mode_t pd_mode, input real tone_mhz,
                             input logic [7:0] expected, input logic expected_half);
        int cycles;
        mode = pd_mode;
        tone = tone_mhz;
        offset = 0.0;
        calibrate(cycles);
        last_cycles = cycles;
        check(cycles > 0 && cycles <= 300 && code == expected && half == expected_half
              && !tone_sel && !lim_en && !swap,
              $sformatf("%s: band %0d code %0d half %0d, %0d cycles", name, code[7:6], code[5:0],
                        half, cycles));
        repeat (5) @(posedge clk);
    endtask

    int seed = 11;
    real offsets[4] = '{-0.005, -0.002, 0.002, 0.005};
    int old_codes[5] = '{20, 64, 128, 171, 240};
    real threshold;
    real low_end;
    real high_end;

    initial begin
        // reset
        #40;
        check(code === 8'd0 && half === 1'b0 && tone_sel === 1'b0 && swap === 1'b0
              && lim_en === 1'b0 && cal_done === 1'b0, "outputs known and zero in reset");

        // start held high through reset
        power_up(1'b1);
        repeat (400) @(posedge clk);
        check(!cal_done && !tone_sel && !lim_en, "level held through reset is no request");

        // early request served after the hold-off
        tone = freq(1, 36.0);
        power_up(1'b0);
        repeat (20) @(posedge clk);
        pulse_start(3);
        repeat (200) @(posedge clk);
        check(!tone_sel && !lim_en, "no search during the hold-off");
        repeat (60) @(posedge clk);
        check(tone_sel && lim_en, "early request served after the hold-off");
        wait (cal_done);
        check(code == 8'd99 && half == 1'b1, "early request result");

        // two early requests give one calibration
        // below band 3 at its trial code, so band 2
        tone = freq(2, 25.0);
        power_up(1'b0);
        repeat (20) @(posedge clk);
        pulse_start(3);
        repeat (40) @(posedge clk);
        pulse_start(3);
        wait (cal_done);
        repeat (400) @(posedge clk);
        check(cal_done && !tone_sel && code == 8'd152 && half == 1'b1,
              "two early requests give one calibration");

        // tones at the codes of the former threshold cases
        foreach (old_codes[i]) begin
            for (int d = -3; d <= 3; d += 3) begin
                threshold = freq(old_codes[i] / 64, real'(old_codes[i] % 64));
                tone_case($sformatf("tone at code %0d", old_codes[i]), MODEL, threshold,
                          d * step_size(old_codes[i] / 64) / threshold);
            end
        end

        // band boundaries
        // The band switches where code BAND_TRIAL of the upper band meets the
        // tone. Around it, and at both edges of each overlap.
        for (int b = 1; b < 4; b++) begin
            threshold = freq(b, real'(dut.BAND_TRIAL));
            foreach (offsets[i]) begin
                tone_case($sformatf("band %0d switch", b), MODEL, threshold, offsets[i]);
                tone_case($sformatf("band %0d switch -0.4%%", b), MODEL, threshold * 0.996, offsets[i]);
                tone_case($sformatf("band %0d switch +0.4%%", b), MODEL, threshold * 1.004, offsets[i]);
                tone_case($sformatf("band %0d bottom", b), MODEL, freq(b, 0.0), offsets[i]);
                tone_case($sformatf("band %0d top", b - 1), MODEL, freq(b - 1, 63.5), offsets[i]);
            end
        end

        // range ends, one offset and a step inside
        low_end = freq(0, 0.0) * 1.005 + step_size(0);
        high_end = freq(3, 64.0) / 1.005 - step_size(3);
        foreach (offsets[i]) begin
            tone_case("low end", MODEL, low_end, offsets[i]);
            tone_case("high end", MODEL, high_end, offsets[i]);
        end

        // beyond the range
        code_case("tone below the range", MODEL, 0.8 * freq(0, 0.0), 8'd0, 1'b1);
        code_case("tone above the range", MODEL, 1.2 * freq(3, 64.0), 8'd255, 1'b1);

        // tones and offsets drawn over the range
        for (int i = 0; i < 24; i++) begin
            threshold = low_end + (high_end - low_end) * real'({$random(seed)} % 100000) / 100000.0;
            tone_case("drawn tone", MODEL, threshold,
                      0.005 * (real'({$random(seed)} % 2001) - 1000.0) / 1000.0);
        end

        // one wrong sample in four is outvoted
        for (int b = 1; b < 4; b++) begin
            tone_case($sformatf("band %0d switch, pd glitch", b), GLITCH,
                      freq(b, real'(dut.BAND_TRIAL)), -0.005);
            tone_case($sformatf("band %0d switch, pd glitch", b), GLITCH,
                      freq(b, real'(dut.BAND_TRIAL)), 0.005);
        end

        // no tone
        // pd never moves, so the band choice takes band 0 and the code goes
        // to the end that the swapped search reached.
        code_case("pd stuck at 1", STUCK_HIGH, 20.0, 8'd0, 1'b0);
        $display("cal_cycles = %0d", last_cycles);
        code_case("pd stuck at 0", STUCK_LOW, 20.0, 8'd63, 1'b1);
        code_case("pd alternating, every vote a tie", ALTERNATE, 20.0, 8'd63, 1'b1);

        // request during a calibration
        mode = MODEL;
        tone = freq(0, 10.0);
        offset = 0.0;
        repeat (3) @(posedge clk);
        pulse_start(1);
        wait (!cal_done);
        repeat (100) @(posedge clk);
        pulse_start(3);
        wait (cal_done);
        repeat (400) @(posedge clk);
        check(cal_done && !tone_sel && code == 8'd9 && half == 1'b1,
              "request during a calibration ignored");

        // enable low clears everything
        #3 enable = 1'b0;
        #1;
        check(code === 8'd0 && half === 1'b0 && !cal_done && !tone_sel && !swap && !lim_en,
              "enable low resets the outputs");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #5ms;
        $display("FAIL time limit");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
