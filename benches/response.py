"""Passband, noise and distortion at the code that the calibration criterion picks by .ac.

With --gains the bench stops after the passband gains, for the tones across the range.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin.bench import Corner, emit, main
from hopin.response import ac_figures, distortion, output_noise, phase_search


def run():
    corner = Corner()
    ftone = corner.parameter("ftone", 20e6)
    step, phases = phase_search(corner, ftone)
    code, half = step >> 1, step & 1
    emit("code", code)
    emit("half_step", half)
    emit("residual_phase_mrad", phases[step] * 1e3)

    figures = ac_figures(corner, "response_ac", code, half, ftone)
    emit("notch_error_pct", figures["notch_error_pct"])
    emit("depth_db", figures["depth_db"])
    emit("gain_5mhz_db", figures["gain_5mhz_db"])
    emit("gain_60mhz_db", figures["gain_60mhz_db"])
    if "--gains" in sys.argv[1:]:
        return
    emit("noise_uvrms", output_noise(corner, "response_noise", code, half) * 1e6)
    emit("hd3_dbc", distortion(corner, "response_hd3", code, half))


if __name__ == "__main__":
    main(run)
