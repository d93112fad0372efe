import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import synthetic_params  # noqa: E402

IMAGE = os.path.join(ROOT, "build", "model", "hopin_run.vvp")
SYNTHETIC = os.path.join(ROOT, "tests", "cases", "model_params_synthetic.txt")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def image():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return IMAGE


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", image, *plusargs], cwd=ROOT, capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def parameters(path=SYNTHETIC):
    table = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                table[words[0]] = [float(word) for word in words[1:]]
    return table


def w0(table, band, kept):
    anchor = int(table["anchor"][0])
    return table["w0_anchor_hz"][band] * table["gm_w0"][kept] / table["gm_w0"][anchor]


def write(tmp_path, lines):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def replaced(key, text):
    return [text if line.split()[:1] == [key] else line for line in synthetic_params.lines()]


def test_committed_file_is_the_generator_output():
    with open(SYNTHETIC) as handle:
        assert handle.read() == "\n".join(synthetic_params.lines()) + "\n"


def test_synthetic_law_steps_and_bands():
    table = parameters()
    assert w0(table, 1, 0) / w0(table, 0, 0) == pytest.approx(1.16)
    assert w0(table, 3, 0) / w0(table, 2, 0) == pytest.approx(1.16)
    # 137 cells at code 0, 137 + 2 * 8 at code 8
    gm = table["gm_w0"]
    assert gm[16] / gm[0] == pytest.approx((153 / 137) ** 0.3)
    assert gm[17] / gm[0] == pytest.approx((154.5 / 137) ** 0.3)


def test_calibration_prints_its_four_lines(image):
    result, figures = run(image, f"+params={SYNTHETIC}", "+ftone=20e6")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert [line.split()[0] for line in lines] == ["code", "half", "cal_cycles", "notch_hz"]
    assert figures["cal_cycles"] == 285
    code, half = int(figures["code"]), int(figures["half"])
    expected = w0(parameters(), code >> 6, 2 * (code & 63) + half)
    assert figures["notch_hz"] == pytest.approx(expected, rel=1e-9)
    assert abs(figures["notch_hz"] / 20e6 - 1) < 0.005


def test_im3_of_the_summer_alone(image, tmp_path):
    # with alpha = 1 gms is zero, so sum = vi - c vi^3 and two tones of amplitude A give
    # products of 3/4 c A^3 against tones of A (1 - 9/4 c A^2)
    lines = replaced("alpha", "alpha 1 1 1 1")
    lines = [("cubic_w0 0" if line.startswith("cubic_w0") else
              "cubic_q 0" if line.startswith("cubic_q") else line) for line in lines]
    path = write(tmp_path, lines)
    result, figures = run(image, f"+params={path}", "+im3", "+code=153", "+half=1")
    assert result.returncode == 0, result.stderr
    c, amplitude = synthetic_params.CUBIC_SUM, 0.05
    expected = 20 * math.log10(0.75 * c * amplitude ** 2 / (1 - 2.25 * c * amplitude ** 2))
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.01)


def test_im3_without_cubic_terms_is_far_down(image, tmp_path):
    lines = [("cubic_w0 0" if line.startswith("cubic_w0") else
              "cubic_q 0" if line.startswith("cubic_q") else
              "cubic_sum 0" if line.startswith("cubic_sum") else line)
             for line in synthetic_params.lines()]
    result, figures = run(image, f"+params={write(tmp_path, lines)}", "+im3", "+code=64",
                          "+half=0")
    assert result.returncode == 0, result.stderr
    assert figures["im3_dbc"] < -150


def test_linearity_lists_every_band_and_kept_value(image):
    result, figures = run(image, f"+params={SYNTHETIC}", "+linearity")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()
            if re.match(r"^\d+ \d+ \S+ \S+$", line)]
    assert len(rows) == 4 * 128
    table = parameters()
    for band, kept, hz, _ in rows[::37]:
        assert float(hz) == pytest.approx(w0(table, int(band), int(kept)), rel=1e-9)
    assert figures["range_low_hz"] == pytest.approx(w0(table, 0, 0), rel=1e-9)
    assert figures["range_high_hz"] == pytest.approx(w0(table, 3, 127), rel=1e-9)
    steps = [w0(table, b, k) / w0(table, b, k - 2) - 1 for b in range(4) for k in range(2, 128, 2)]
    assert figures["code_step_max_pct"] == pytest.approx(100 * max(steps), abs=1e-4)


def broken_files():
    lines = synthetic_params.lines()
    gm_w0 = next(line for line in lines if line.startswith("gm_w0 "))
    return {
        "empty": [],
        "missing key": [line for line in lines if not line.startswith("lim_gain")],
        "short line": replaced("gm_w0", " ".join(gm_w0.split()[:-1])),
        "long line": replaced("alpha", "alpha 0 0 0 0 0"),
        "garbled number": replaced("tone_vi_v", "tone_vi_v 0.0317x"),
        "bare exponent": replaced("cubic_q", "cubic_q 1e"),
        "twice": lines + ["lim_gain 30"],
        "unknown key": lines + ["lim_gain2 30"],
        "anchor out of range": replaced("anchor", "anchor 128"),
        "anchor not whole": replaced("anchor", "anchor 64.5"),
        "negative gm": replaced("gm_q", gm_w0.replace("gm_w0 4e-05", "gm_q -4e-05")),
    }


@pytest.mark.parametrize("case", sorted(broken_files()))
def test_broken_parameter_file_fails(image, tmp_path, case):
    path = write(tmp_path, broken_files()[case])
    result, figures = run(image, f"+params={path}", "+ftone=20e6")
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("plusargs", [
    ["+params=/nonexistent/params.txt", "+ftone=20e6"],
    ["+ftone=20e6"],
    [f"+params={SYNTHETIC}"],
    [f"+params={SYNTHETIC}", "+ftone=20MHz"],
    [f"+params={SYNTHETIC}", "+ftone=20e6", "+q=4"],
    [f"+params={SYNTHETIC}", "+im3", "+half=0"],
    [f"+params={SYNTHETIC}", "+im3", "+code=256", "+half=0"],
    [f"+params={SYNTHETIC}", "+im3", "+code=64", "+half=0", "+record_us=3"],
])
def test_bad_run_arguments_fail(image, plusargs):
    result, figures = run(image, *plusargs)
    assert result.returncode != 0
    assert figures == {}
