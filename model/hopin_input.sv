`timescale 1ns / 1fs

module hopin_input (
    input logic tone_sel
);

    localparam real TWO_PI = 2.0 * 3.14159265358979323846;

    // reference tone, and up to two tones at the signal input
    real tone_hz = 20.0e6;
    real tone_v = 0.0;
    real signal_hz[2] = '{5.0e6, 5.5e6};
    real signal_v[2] = '{0.0, 0.0};

    function automatic real vi(input real t);
        if (tone_sel)
            return tone_v * $sin(TWO_PI * tone_hz * t);
        return signal_v[0] * $sin(TWO_PI * signal_hz[0] * t)
             + signal_v[1] * $sin(TWO_PI * signal_hz[1] * t);
    endfunction

    function automatic real vi_slope(input real t);
        if (tone_sel)
            return TWO_PI * tone_hz * tone_v * $cos(TWO_PI * tone_hz * t);
        return TWO_PI * signal_hz[0] * signal_v[0] * $cos(TWO_PI * signal_hz[0] * t)
             + TWO_PI * signal_hz[1] * signal_v[1] * $cos(TWO_PI * signal_hz[1] * t);
    endfunction

endmodule
