`timescale 1ns / 1fs

module hopin_model #(
    parameter real STEP_S = 1.0e-9
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       cal_start,
    input  logic [1:0] q,
    output wire  [7:0] code,
    output wire        half,
    output wire        tone_sel,
    output wire        swap,
    output wire        lim_en,
    output wire        cal_done
);

    import hopin_params::*;

    real  bp, lp, sum, bp_slope;
    logic limited_a, limited_b;
    logic pd;

    hopin_fsm fsm (.*);

    hopin_input source (
        .tone_sel(tone_sel)
    );

    hopin_biquad biquad (
        .code(code),
        .half(half),
        .q(q),
        .bp(bp),
        .lp(lp),
        .sum(sum),
        .bp_slope(bp_slope)
    );

    // limiter A drives D, limiter B the clock
    hopin_limiter limiter_a (
        .enable(lim_en),
        .out(limited_a)
    );

    hopin_limiter limiter_b (
        .enable(lim_en),
        .out(limited_b)
    );

    hopin_phase_detector detector (
        .data(limited_a),
        .clock(limited_b),
        .pd(pd)
    );

    // fixed-step time loop
    event stepped;
    longint steps = 0;
    real model_time = 0.0;
    real vi, vi_slope;
    logic last_swap = 1'b0;

    function automatic real latency();
        real least = lim_delay_vi_s[0];
        foreach (lim_delay_vi_s[i]) if (lim_delay_vi_s[i] < least) least = lim_delay_vi_s[i];
        foreach (lim_delay_bp_s[i]) if (lim_delay_bp_s[i] < least) least = lim_delay_bp_s[i];
        return STEP_S + ((least < 0.0) ? -least : 0.0);
    endfunction

    task automatic advance();
        real start;
        real late;
        bit restart;
        start = model_time;
        late = latency();
        steps++;
        model_time = steps * STEP_S;
        biquad.advance(source.vi(start), source.vi(start + 0.5 * STEP_S), source.vi(model_time),
                       STEP_S);
        vi = source.vi(model_time);
        vi_slope = source.vi_slope(model_time);

        // the swap exchanges the limiters' inputs
        restart = (swap !== last_swap);
        last_swap = swap;
        if (!swap) begin
            limiter_a.sample(model_time, vi, vi_slope, lim_offset_vi_v[0], lim_delay_vi_s[0],
                             late, restart);
            limiter_b.sample(model_time, bp, bp_slope, lim_offset_bp_v[0], lim_delay_bp_s[0],
                             late, restart);
        end else begin
            limiter_a.sample(model_time, bp, bp_slope, lim_offset_bp_v[1], lim_delay_bp_s[1],
                             late, restart);
            limiter_b.sample(model_time, vi, vi_slope, lim_offset_vi_v[1], lim_delay_vi_s[1],
                             late, restart);
        end
        -> stepped;
    endtask

    always begin
        #(STEP_S * 1.0e9);
        advance();
    end

endmodule
