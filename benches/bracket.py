"""Rejection of the interferer at both kept values whose .ac notches bracket the tone."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin.bench import Corner, emit, main
from hopin.response import BAND_STEPS, bracket, burst_gain_db, interferer, narrow_figures, phase_search


def run():
    corner = Corner()
    ftone = corner.parameter("ftone", 20e6)
    start, _ = phase_search(corner, ftone)

    sweeps = {}

    def notch(step):
        if step not in sweeps:
            sweeps[step] = narrow_figures(corner, f"notch_{step}", step, ftone)
        return sweeps[step]["notch_frequency_hz"]

    sides = dict(zip(("below", "above"), bracket(notch, start, ftone)))
    for side, step in sides.items():
        band, inner = divmod(step, BAND_STEPS)
        emit(f"band_{side}", band)
        emit(f"code_{side}", inner >> 1)
        emit(f"half_step_{side}", inner & 1)
        emit(f"notch_offset_{side}_pct", sweeps[step]["notch_offset_pct"])
        emit(f"depth_{side}_db", sweeps[step]["depth_db"])

    for side, step in sides.items():
        t, vin, vout, _ = interferer(corner, f"rejection_{side}", step >> 1, step & 1, ftone)
        emit(f"rejection_{side}_db", sweeps[step]["gain_5mhz_db"] - burst_gain_db(t, vin, vout, ftone))


if __name__ == "__main__":
    main(run)
