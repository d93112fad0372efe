"""Datasheet plots from the run folders of the response and calibrate benches.

usage: python3 scripts/plots.py RESPONSE_RUN CALIBRATE_RUN OUTPUT_FOLDER
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hopin import measure


def save(axis, figure, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def notch_plot(run, output):
    sweep = measure.read_table(os.path.join(run, "response_ac_sweep.txt"), 2)
    frequency, gain = sweep[:, 0], sweep[:, 1]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(frequency / 1e6, 20 * np.log10(gain), color="tab:blue")
    save(axis, figure, "frequency (MHz)", "gain, out over in (dB)",
         "notch at the code picked for 20 MHz, tt, core extracted", os.path.join(output, "notch_tt.png"))


def calibration_plot(run, output):
    table = measure.read_table(os.path.join(run, "code.txt"), 18)
    time = table[:, 0]
    bits = [table[:, 2 * index + 1] for index in range(9)]
    threshold = 0.5 * max(bit.max() for bit in bits)
    kept = sum(((bit > threshold).astype(int) << (index + 1)) for index, bit in enumerate(bits[:8]))
    kept = kept + (bits[8] > threshold).astype(int)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.step(time * 1e6, kept / 2, where="post", color="tab:green")
    save(axis, figure, "time (us)", "code + half step / 2",
         "calibration to a 20 MHz tone, tt, core extracted, FSM in d_cosim",
         os.path.join(output, "calibration_tt.png"))


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    response_run, calibrate_run, output = sys.argv[1:]
    os.makedirs(output, exist_ok=True)
    notch_plot(response_run, output)
    calibration_plot(calibrate_run, output)


if __name__ == "__main__":
    main()
