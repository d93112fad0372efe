import math

import numpy as np
import pytest

from hopin import measure


def uneven_time(stop, points, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * stop / t[-1]


def test_tone_fit_amplitude_and_phase():
    t = uneven_time(2e-6, 4000, 1)
    y = 0.3 + 0.05 * np.cos(2 * math.pi * 20e6 * t - 0.4)
    amplitude, phase = measure.tone_fit(t, y, 20e6, periods=20)[1]
    assert amplitude == pytest.approx(0.05, rel=1e-3)
    assert phase == pytest.approx(-0.4, abs=2e-3)


def test_tone_fit_sign_of_phase():
    t = uneven_time(1e-6, 4000, 2)
    lead = measure.tone_fit(t, np.sin(2 * math.pi * 5e6 * t + 0.2), 5e6, periods=4)[1][1]
    lag = measure.tone_fit(t, np.sin(2 * math.pi * 5e6 * t - 0.2), 5e6, periods=4)[1][1]
    assert lead - lag == pytest.approx(0.4, abs=2e-3)


def test_hd3_known_answer():
    t = uneven_time(1e-6, 8000, 3)
    w = 2 * math.pi * 5e6
    y = 0.1 * np.sin(w * t) + 0.001 * np.sin(3 * w * t) + 0.01 * np.sin(2 * w * t)
    assert measure.hd3_dbc(t, y, 5e6, periods=4) == pytest.approx(-40.0, abs=0.05)
    y = 0.1 * np.sin(w * t) + 0.0005 * np.sin(3 * w * t)
    assert measure.hd3_dbc(t, y, 5e6, periods=4) == pytest.approx(-46.02, abs=0.05)


def test_amplitude_ratio_both_orders():
    t = uneven_time(1e-6, 4000, 4)
    big = 0.2 * np.sin(2 * math.pi * 20e6 * t)
    small = 0.002 * np.sin(2 * math.pi * 20e6 * t + 1.0)
    assert measure.amplitude_ratio_db(t, big, small, 20e6, 10) == pytest.approx(-40.0, abs=0.01)
    assert measure.amplitude_ratio_db(t, small, big, 20e6, 10) == pytest.approx(40.0, abs=0.01)


def notch_response(freq, f0, alpha, q=1.0):
    s = 1j * freq / f0
    return np.abs((s * s + alpha * s / q + 1) / (s * s + s / q + 1))


def test_notch_finds_frequency_and_depth():
    freq = np.linspace(18e6, 22e6, 401)
    f_notch, depth = measure.notch(freq, notch_response(freq, 20.07e6, 0.01))
    assert f_notch == pytest.approx(20.07e6, rel=2e-4)
    assert depth == pytest.approx(-40.0, abs=0.3)


def test_notch_picks_the_lower_of_two_dips_in_either_order():
    freq = np.linspace(10e6, 30e6, 801)
    first = notch_response(freq, 15e6, 0.05)
    second = notch_response(freq, 25e6, 0.005)
    f_notch, _ = measure.notch(freq, np.minimum(first, second))
    assert f_notch == pytest.approx(25e6, rel=1e-3)
    first = notch_response(freq, 15e6, 0.005)
    second = notch_response(freq, 25e6, 0.05)
    f_notch, _ = measure.notch(freq, np.minimum(first, second))
    assert f_notch == pytest.approx(15e6, rel=1e-3)


def test_notch_on_edge_fails():
    freq = np.linspace(10e6, 19e6, 101)
    with pytest.raises(measure.MeasureError):
        measure.notch(freq, notch_response(freq, 20e6, 0.01))


def test_rising_edges_and_cycles():
    t = np.linspace(0, 100e-9, 10001)
    clock = (np.sin(2 * math.pi * 40e6 * t - math.pi / 2) > 0) * 1.8
    edges = measure.rising_edges(t, clock, 0.9)
    assert len(edges) == 4
    assert edges[0] == pytest.approx(6.25e-9, abs=0.02e-9)
    falling = measure.rising_edges(t, 1.8 - clock, 0.9)
    assert falling[0] == pytest.approx(18.75e-9, abs=0.02e-9)
    assert measure.cycles_between(edges, 0, 60e-9) == 3
    assert measure.cycles_between(edges, 10e-9, 81.3e-9) == 3
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 60e-9, 0)


def test_word_lsb_first():
    assert measure.word([1.8, 0, 0, 0, 0, 0, 0, 0], 0.9) == 1
    assert measure.word([0, 0, 0, 0, 0, 0, 0, 1.8], 0.9) == 128
    with pytest.raises(measure.MeasureError):
        measure.word([float("nan")], 0.9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1.5\n 1e-9 1.6\n")
    assert measure.read_table(good, 2).shape == (2, 2)
    for text in ["", "0 1\n1 x\n", "0 1 2\n", "0 nan\n"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_table(bad, 2)
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "missing.txt", 2)


def test_short_or_garbled_waveform_fails():
    t = np.linspace(0, 100e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_fit(t, np.sin(t), 20e6, periods=10)
    with pytest.raises(measure.MeasureError):
        measure.tone_fit(t[::-1], np.sin(t), 20e6, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.tone_fit(t, np.sin(t)[:50], 20e6, periods=1)


def test_path_timing_delay_and_offset():
    frequency, amplitude = 20e6, 0.02
    t = np.linspace(0, 400e-9, 40001)
    source = amplitude * np.sin(2 * np.pi * frequency * t)
    for delay, offset in ((1.5e-9, 0.002), (0.4e-9, -0.001)):
        shifted = amplitude * np.sin(2 * np.pi * frequency * (t - delay))
        output = np.where(shifted + offset > 0, 1.8, 0.0)
        found_delay, found_offset = measure.path_timing(t, source, output, 0.9, amplitude, frequency)
        assert abs(found_delay - delay) < 20e-12
        assert abs(found_offset - offset) < 0.05 * abs(offset)


def test_path_timing_inverting_path():
    frequency, amplitude = 16e6, 0.02
    t = np.linspace(0, 500e-9, 50001)
    source = amplitude * np.sin(2 * np.pi * frequency * t)
    shifted = amplitude * np.sin(2 * np.pi * frequency * (t - 2e-9))
    output = np.where(shifted + 0.001 > 0, 0.0, 1.8)
    delay, offset = measure.path_timing(t, source, output, 0.9, amplitude, frequency)
    assert abs(delay - 2e-9) < 20e-12
    assert abs(offset - 0.001) < 0.05 * 0.001


def test_path_timing_without_output_edges_fails():
    t = np.linspace(0, 400e-9, 4001)
    source = 0.02 * np.sin(2 * np.pi * 20e6 * t)
    with pytest.raises(measure.MeasureError):
        measure.path_timing(t, source, np.zeros_like(t), 0.9, 0.02, 20e6)


def test_odd_polynomial_known_answer():
    v = np.linspace(-0.15, 0.15, 31)
    i = 2e-4 * (v - 3.0 * v ** 3)
    a1, c3 = measure.odd_polynomial(v, i)
    assert abs(a1 - 2e-4) < 1e-9
    assert abs(c3 - 3.0) < 1e-6
    a1, c3 = measure.odd_polynomial(v, -i)
    assert abs(a1 + 2e-4) < 1e-9 and abs(c3 - 3.0) < 1e-6


def test_odd_polynomial_one_sided_fails():
    v = np.linspace(0.0, 0.15, 16)
    with pytest.raises(measure.MeasureError):
        measure.odd_polynomial(v, v)


def test_edge_gain_known_answer():
    t = np.linspace(0, 100e-9, 10001)
    ramp = np.clip(1e9 * (t - 20e-9), 0, 1.8)
    fall = np.clip(1.8 - 2e9 * (t - 60e-9), 0, 1.8)
    output = np.minimum(ramp, fall)
    assert abs(measure.edge_gain(t, output, 0.9, 1e7) - 100) < 1e-6
    assert abs(measure.edge_gain(t, output[::-1], 0.9, 1e7) - 100) < 1e-6


def test_edge_gain_without_edges_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.edge_gain(t, np.zeros_like(t), 0.9, 1e7)
