"""Datasheet plots from the run folders of the response, calibrate and model benches.

usage: python3 scripts/plots.py RESPONSE_RUN[,RESPONSE_RUN...] CALIBRATE_RUN MODEL_RUN OUTPUT_FOLDER

Each response run folder is named after its corner (tt_ftone_20000000.0 and so on).
"""

import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hopin import measure
from hopin.bench import ROOT


def save(axis, figure, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def notch_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for run in runs:
        sweep = measure.read_table(os.path.join(run, "response_ac_sweep.txt"), 2)
        corner = os.path.basename(os.path.normpath(run)).split("_ftone")[0]
        axis.plot(sweep[:, 0] / 1e6, 20 * np.log10(sweep[:, 1]), label=corner)
    axis.legend()
    save(axis, figure, "frequency (MHz)", "gain, out over in (dB)",
         "notch at the code picked for 20 MHz, core extracted", os.path.join(output, "notch.png"))


def w0_plot(run, output):
    """w0 against the kept value from the model's +linearity mode on the run's parameters."""
    source = os.path.join(ROOT, "model")
    names = ["params", "input", "biquad", "limiter", "phase_detector", "model"]
    image = os.path.join(tempfile.mkdtemp(), "model.vvp")
    sources = [os.path.join(source, f"hopin_{name}.sv") for name in names]
    sources += [os.path.join(ROOT, "rtl", "hopin_fsm.sv"), os.path.join(source, "hopin_run.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", image] + sources, check=True)
    result = subprocess.run(["vvp", "-n", image, "+params=" + os.path.join(run, "parameters.txt"), "+linearity"],
                            capture_output=True, text=True, check=True)
    rows = []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            rows.append([float(word) for word in words])
    if len(rows) != 512:
        sys.exit(f"the model printed {len(rows)} rows of w0, not 512")
    table = np.array(rows)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for band in range(4):
        rows = table[table[:, 0] == band]
        axis.plot(rows[:, 1] / 2, rows[:, 2] / 1e6, label=f"band {band}")
    axis.legend()
    corner = os.path.basename(os.path.normpath(run))
    save(axis, figure, "code[5:0] + half step / 2", "w0 / 2 pi (MHz)",
         f"w0 against the code, model with parameters from block runs, {corner}",
         os.path.join(output, "w0_code.png"))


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
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip())
    response_runs, calibrate_run, model_run, output = sys.argv[1:]
    os.makedirs(output, exist_ok=True)
    notch_plot(response_runs.split(","), output)
    calibration_plot(calibrate_run, output)
    w0_plot(model_run, output)


if __name__ == "__main__":
    main()
