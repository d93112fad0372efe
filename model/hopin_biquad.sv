`timescale 1ns / 1fs

module hopin_biquad (
    input  logic [7:0] code,
    input  logic       half,
    input  logic [1:0] q,
    output real        bp,
    output real        lp,
    output real        sum,
    output real        bp_slope
);

    import hopin_params::*;

    real gm1, gm2, gm3, gm4, gmf, gms;
    real cap;

    initial begin
        bp = 0.0;
        lp = 0.0;
        sum = 0.0;
        bp_slope = 0.0;
    end

    // i = gm (v - c3 v^3)
    function automatic real cubic(input real v, input real c3);
        return v - c3 * v * v * v;
    endfunction

    // transconductances at the applied code
    // gmf is the unit of the sum output, which is its current into a load of 1/gmf.
    task automatic tune();
        int band;
        int kept;
        band = int'(code[7:6]);
        kept = kept_value(code, half);
        gm1 = q_units(q) * gm_q[kept];
        gm2 = gm1;
        gm3 = W0_UNITS * gm_w0[kept];
        gm4 = gm3;
        gmf = 1.0;
        gms = gmf * gm2 * (1.0 - alpha[band]) / gm1;
        cap = capacitance(band, kept);
    endtask

    // node equations
    function automatic real bp_rate(input real vi, input real bp_node, input real lp_node);
        return (gm1 * cubic(vi, cubic_q) - gm2 * cubic(bp_node, cubic_q)
                - gm4 * cubic(lp_node, cubic_w0)) / cap;
    endfunction

    function automatic real lp_rate(input real bp_node);
        return gm3 * cubic(bp_node, cubic_w0) / cap;
    endfunction

    function automatic real sum_output(input real vi, input real bp_node);
        return gmf * cubic(vi, cubic_sum) - gms * cubic(bp_node, cubic_sum);
    endfunction

    // one RK4 step of length h, vi given at its start, middle and end
    task automatic advance(input real vi_start, input real vi_middle, input real vi_end,
                           input real h);
        real bp1, lp1, bp2, lp2, bp3, lp3, bp4, lp4;
        tune();
        bp1 = bp_rate(vi_start, bp, lp);
        lp1 = lp_rate(bp);
        bp2 = bp_rate(vi_middle, bp + 0.5 * h * bp1, lp + 0.5 * h * lp1);
        lp2 = lp_rate(bp + 0.5 * h * bp1);
        bp3 = bp_rate(vi_middle, bp + 0.5 * h * bp2, lp + 0.5 * h * lp2);
        lp3 = lp_rate(bp + 0.5 * h * bp2);
        bp4 = bp_rate(vi_end, bp + h * bp3, lp + h * lp3);
        lp4 = lp_rate(bp + h * bp3);
        bp = bp + h / 6.0 * (bp1 + 2.0 * bp2 + 2.0 * bp3 + bp4);
        lp = lp + h / 6.0 * (lp1 + 2.0 * lp2 + 2.0 * lp3 + lp4);
        sum = sum_output(vi_end, bp);
        bp_slope = bp_rate(vi_end, bp, lp);
    endtask

endmodule
