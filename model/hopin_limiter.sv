`timescale 1ns / 1fs

module hopin_limiter (
    input  logic enable,
    output logic out
);

    real last_time;
    real last_level;
    real last_slope;
    bit  primed = 1'b0;
    bit  pending = 1'b0;

    initial out = 1'b0;

    // cubic through two samples and their slopes, u from 0 to 1 across the step
    function automatic real hermite(input real u, input real h, input real y0, input real m0,
                                    input real y1, input real m1);
        real u2 = u * u;
        real u3 = u2 * u;
        return (2.0 * u3 - 3.0 * u2 + 1.0) * y0 + (u3 - 2.0 * u2 + u) * h * m0
             + (-2.0 * u3 + 3.0 * u2) * y1 + (u3 - u2) * h * m1;
    endfunction

    function automatic real crossing(input real t, input real level, input real slope);
        real h = t - last_time;
        real low = 0.0;
        real high = 1.0;
        real middle;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if ((hermite(middle, h, last_level, last_slope, level, slope) > 0.0)
                == (last_level > 0.0))
                low = middle;
            else
                high = middle;
        end
        return last_time + 0.5 * (low + high) * h;
    endfunction

    // An edge at time `at` reaches the output `latency` later, so that no event is set in
    // the past: the crossing is found only once the step that holds it is done.
    task automatic drive(input real t, input real at, input real latency, input bit level);
        if (level !== pending) begin
            out <= #((at + latency - t) * 1.0e9) level;
            pending = level;
        end
    endtask

    // output = sign(v + offset), delayed
    task automatic sample(input real t, input real v, input real slope, input real offset,
                          input real delay, input real latency, input bit restart);
        real level;
        level = v + offset;
        if (!enable) begin
            drive(t, t + delay, latency, 1'b0);
            primed = 1'b0;
            return;
        end
        if (!primed || restart)
            drive(t, t + delay, latency, level > 0.0);
        else if ((level > 0.0) != (last_level > 0.0))
            drive(t, crossing(t, level, slope) + delay, latency, level > 0.0);
        last_time = t;
        last_level = level;
        last_slope = slope;
        primed = 1'b1;
    endtask

endmodule
