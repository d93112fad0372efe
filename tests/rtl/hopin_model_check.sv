`timescale 1ns / 1fs

module hopin_model_check;

    import hopin_params::*;

    localparam real TWO_PI = 2.0 * 3.14159265358979323846;
    localparam real SETTLE_NS = 1500.0;
    localparam real RECORD_NS = 1000.0;
    // 2e-4 rad is 0.02% of w0 at Q = 0.5 and less at every higher Q
    localparam real PHASE_TOLERANCE = 2.0e-4;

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

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // least-squares fit of a sine and cosine at one frequency
    // The fit holds for a record of any length, where a plain DFT would leak.
    real fit_hz;
    bit  fitting = 1'b0;
    real ss, cc, sc, vi_s, vi_c, bp_s, bp_c, sum_s, sum_c;

    real s, c;

    always @(model.stepped)
        if (fitting) begin
            s = $sin(TWO_PI * fit_hz * model.model_time);
            c = $cos(TWO_PI * fit_hz * model.model_time);
            ss += s * s;
            cc += c * c;
            sc += s * c;
            vi_s += model.vi * s;
            vi_c += model.vi * c;
            bp_s += model.bp * s;
            bp_c += model.bp * c;
            sum_s += model.sum * s;
            sum_c += model.sum * c;
        end

    // phasor (a, b) of x = a sin + b cos
    task automatic phasor(input real xs, input real xc, output real a, output real b);
        real determinant;
        determinant = ss * cc - sc * sc;
        a = (xs * cc - xc * sc) / determinant;
        b = (xc * ss - xs * sc) / determinant;
    endtask

    function automatic real wrap(input real angle);
        while (angle > TWO_PI / 2.0)
            angle -= TWO_PI;
        while (angle < -TWO_PI / 2.0)
            angle += TWO_PI;
        return angle;
    endfunction

    // bp's phase against vi and the gain from vi to sum, tone at the signal input
    task automatic measure(input real hz, input real volts, output real phase, output real gain);
        real vi_a, vi_b, bp_a, bp_b, sum_a, sum_b;
        fit_hz = hz;
        model.source.signal_hz[0] = hz;
        model.source.signal_v[0] = volts;
        model.source.signal_v[1] = 0.0;
        ss = 0.0;
        cc = 0.0;
        sc = 0.0;
        vi_s = 0.0;
        vi_c = 0.0;
        bp_s = 0.0;
        bp_c = 0.0;
        sum_s = 0.0;
        sum_c = 0.0;
        #(SETTLE_NS);
        fitting = 1'b1;
        #(RECORD_NS);
        fitting = 1'b0;
        phasor(vi_s, vi_c, vi_a, vi_b);
        phasor(bp_s, bp_c, bp_a, bp_b);
        phasor(sum_s, sum_c, sum_a, sum_b);
        phase = wrap($atan2(bp_b, bp_a) - $atan2(vi_b, vi_a));
        gain = $sqrt((sum_a * sum_a + sum_b * sum_b) / (vi_a * vi_a + vi_b * vi_b));
    endtask

    function automatic real quality();
        return W0_UNITS * gm_w0[anchor] / (q_units(q) * gm_q[anchor]);
    endfunction

    // bp/vi = (s w0/Q) / (s^2 + s w0/Q + w0^2)
    function automatic real expected_phase(input real x);
        return -$atan(quality() * (x - 1.0 / x));
    endfunction

    // |H| with the notch's own alpha
    function automatic real expected_gain(input real x, input real a);
        real real_part;
        real_part = 1.0 - x * x;
        return $sqrt((real_part * real_part + (a * x / quality()) ** 2)
                     / (real_part * real_part + (x / quality()) ** 2));
    endfunction

    // limiter edges against the analytic crossings of a tone
    real edge_error_ps = 0.0;
    int  edges = 0;
    real crossing_offset;
    real crossing_delay;
    bit  timing = 1'b0;

    real sent, first, periods, error;

    always @(posedge model.limited_a)
        if (timing) begin
            sent = $realtime * 1.0e-9 - crossing_delay - model.latency();
            first = -$asin(crossing_offset / model.source.signal_v[0])
                  / (TWO_PI * model.source.signal_hz[0]);
            periods = $floor((sent - first) * model.source.signal_hz[0] + 0.5);
            error = (sent - first - periods / model.source.signal_hz[0]) * 1.0e12;
            if (error < 0.0)
                error = -error;
            if (error > edge_error_ps)
                edge_error_ps = error;
            edges++;
        end

    real phase, gain, w0, offset, alpha_saved, least_gain;
    logic [7:0] held_code;
    logic held_half;
    logic swapped;
    int  least_at;
    string params;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "+params=FILE is needed");
        load(params);

        // band 2 at the anchor, where w0 is the anchor's own
        held_code = {2'd2, 6'(anchor / 2)};
        held_half = 1'(anchor % 2);
        force model.code = held_code;
        force model.half = held_half;
        w0 = w0_anchor_hz[2];

        // bp in phase with vi at w0, 2Q times a fractional offset beside it
        for (int setting = 0; setting < 4; setting++) begin
            q = 2'(setting);
            measure(w0, 1.0e-3, phase, gain);
            check(phase < PHASE_TOLERANCE && phase > -PHASE_TOLERANCE,
                  $sformatf("Q %.2f: bp phase at w0 %.2e rad", quality(), phase));
            for (int i = 0; i < 2; i++) begin
                offset = (i == 0) ? -0.01 : 0.01;
                measure(w0 * (1.0 + offset), 1.0e-3, phase, gain);
                check(phase - expected_phase(1.0 + offset) < PHASE_TOLERANCE
                      && phase - expected_phase(1.0 + offset) > -PHASE_TOLERANCE
                      && (phase + 2.0 * quality() * offset) / (2.0 * quality() * offset) < 0.03
                      && (phase + 2.0 * quality() * offset) / (2.0 * quality() * offset) > -0.03,
                      $sformatf("Q %.2f: bp phase %.5f rad at w0 x %.2f, -2Q times the offset %.5f",
                                quality(), phase, 1.0 + offset, -2.0 * quality() * offset));
            end
        end
        q = 2'd1;

        // the same at the top of band 3, near 30 MHz
        held_code = 8'd255;
        held_half = 1'b1;
        force model.code = held_code;
        force model.half = held_half;
        for (int setting = 0; setting < 4; setting += 3) begin
            q = 2'(setting);
            measure(w0_hz(3, KEPT_VALUES - 1), 1.0e-3, phase, gain);
            check(phase < PHASE_TOLERANCE && phase > -PHASE_TOLERANCE,
                  $sformatf("Q %.2f: bp phase at w0 %.3f MHz %.2e rad", quality(),
                            w0_hz(3, KEPT_VALUES - 1) / 1.0e6, phase));
        end
        q = 2'd1;
        held_code = {2'd2, 6'(anchor / 2)};
        held_half = 1'(anchor % 2);
        force model.code = held_code;
        force model.half = held_half;

        // the sum's notch sits at w0 and its depth is alpha
        alpha_saved = alpha[2];
        alpha[2] = 0.02;
        least_gain = 1.0e9;
        for (int k = -3; k <= 3; k++) begin
            measure(w0 * (1.0 + 0.002 * k), 1.0e-3, phase, gain);
            if (gain < least_gain) begin
                least_gain = gain;
                least_at = k;
            end
            check(gain / expected_gain(1.0 + 0.002 * k, 0.02) - 1.0 < 1.0e-3
                  && gain / expected_gain(1.0 + 0.002 * k, 0.02) - 1.0 > -1.0e-3,
                  $sformatf("sum gain %.5f at w0 x %.3f, expected %.5f", gain, 1.0 + 0.002 * k,
                            expected_gain(1.0 + 0.002 * k, 0.02)));
        end
        check(least_at == 0 && least_gain > 0.0199 && least_gain < 0.0201,
              $sformatf("deepest point of the sum at w0 x %.3f, gain %.5f against alpha 0.02",
                        1.0 + 0.002 * least_at, least_gain));
        alpha[2] = alpha_saved;

        // limiter A's rising edges at the crossings of a 30 MHz tone with its offset
        force model.lim_en = 1'b1;
        force model.swap = 1'b0;
        crossing_offset = 1.0e-3;
        crossing_delay = 0.3e-9;
        lim_offset_vi_v[0] = crossing_offset;
        lim_delay_vi_s[0] = crossing_delay;
        model.source.signal_hz[0] = 30.0e6;
        model.source.signal_v[0] = tone_vi_v;
        #100;
        timing = 1'b1;
        #1000;
        timing = 1'b0;
        check(edges >= 29 && edge_error_ps < 1.0,
              $sformatf("%0d limiter edges within %.4f ps of the crossings", edges, edge_error_ps));
        lim_offset_vi_v[0] = 0.0;

        // pd reads 1 where bp lags vi (w0 below the tone), and the swap inverts it
        for (int orientation = 0; orientation < 2; orientation++) begin
            swapped = 1'(orientation);
            force model.swap = swapped;
            measure(w0 * 1.02, tone_vi_v, phase, gain);
            check(model.pd === ~swapped, $sformatf("swap %b, tone above w0: pd %b", swapped, model.pd));
            measure(w0 * 0.98, tone_vi_v, phase, gain);
            check(model.pd === swapped, $sformatf("swap %b, tone below w0: pd %b", swapped, model.pd));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
