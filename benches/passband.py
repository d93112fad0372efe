"""Passband gains at the code that the calibration criterion picks by .ac, for notch tones across the range."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin.bench import Corner, emit, main
from hopin.response import ac_figures, phase_search


def run():
    corner = Corner()
    ftone = corner.parameter("ftone", 20e6)
    step, _ = phase_search(corner, ftone)
    code, half = step >> 1, step & 1
    emit("code", code)
    emit("half_step", half)

    figures = ac_figures(corner, "passband_ac", code, half, ftone)
    emit("notch_error_pct", figures["notch_error_pct"])
    emit("gain_5mhz_db", figures["gain_5mhz_db"])
    emit("gain_60mhz_db", figures["gain_60mhz_db"])


if __name__ == "__main__":
    main(run)
