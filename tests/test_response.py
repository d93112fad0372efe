import math

import pytest

from hopin import response
from hopin.bench import BenchError


def band_law(step):
    """w0 of a kept value: four bands a factor 1.23 apart, each spanning 1.36 over its DAC code."""
    band, inner = divmod(step, response.BAND_STEPS)
    return 12e6 * 1.23 ** band * (1 + 0.36 * inner / (response.BAND_STEPS - 1))


def search(monkeypatch, ftone, trial=2):
    def phase(corner, name, step, tone):
        return math.log(band_law(step) / tone)

    monkeypatch.setattr(response, "bp_phase", phase)
    monkeypatch.setattr(response, "band_trial", lambda: trial)
    return response.phase_search(None, ftone)[0]


def test_band_trial_reads_the_rtl(tmp_path):
    rtl = tmp_path / "fsm.sv"
    rtl.write_text("module m;\n    localparam logic [5:0] BAND_TRIAL = 6'd7;\nendmodule\n")
    assert response.band_trial(str(rtl)) == 7


def test_band_trial_missing_fails(tmp_path):
    rtl = tmp_path / "fsm.sv"
    rtl.write_text("module m;\n    localparam logic [5:0] BAND_START = 6'd7;\nendmodule\n")
    with pytest.raises(BenchError):
        response.band_trial(str(rtl))


@pytest.mark.parametrize("ftone", [12.5e6, 16e6, 18.2e6, 20e6, 24e6, 27e6])
def test_search_lands_next_to_the_tone(monkeypatch, ftone):
    step = search(monkeypatch, ftone)
    neighbours = [band_law(step - 1), band_law(step), band_law(step + 1)]
    assert min(abs(math.log(f / ftone)) for f in neighbours) == abs(math.log(band_law(step) / ftone))


def test_search_picks_the_band_at_the_trial_code(monkeypatch):
    # between band 1's trial value and band 2's, so band 1 although band 2 reaches lower
    ftone = band_law(2 * response.BAND_STEPS + 4) * 0.999
    step = search(monkeypatch, ftone)
    assert step // response.BAND_STEPS == 1


def test_search_clips_at_the_range_ends(monkeypatch):
    assert search(monkeypatch, 8e6) == 0
    assert search(monkeypatch, 40e6) == 4 * response.BAND_STEPS - 1


@pytest.mark.parametrize("stimulus, expected", [
    ("dc 0 ac 0.5", "dc 0 ac 0.5 180"),
    ("dc 0 ac 0.5 sin(0 0.05 5000000.0)", "dc 0 ac 0.5 180 sin(0 -0.05 5000000.0)"),
    ("dc 0 ac 0.5 sin(0 0.005 5e6)", "dc 0 ac 0.5 180 sin(0 -0.005 5e6)"),
    ("dc 0 sin(0 -0.1 2e7)", "dc 0 sin(0 0.1 2e7)"),
])
def test_negated_stimulus(stimulus, expected):
    assert response.negated(stimulus) == expected


@pytest.mark.parametrize("stimulus", ["dc 0 ac 0.5 90", "dc 0 sin(0)", "dc 0 sin 0 0.05 5e6"])
def test_negated_stimulus_refuses_what_it_cannot_read(stimulus):
    with pytest.raises(BenchError):
        response.negated(stimulus)


def counted(law):
    calls = []

    def notch(step):
        calls.append(step)
        return law(step)
    return notch, calls


# the tone halfway between kept values 320 and 321; each start sweeps every value up to the far side
@pytest.mark.parametrize("start, sweeps", [(317, 5), (319, 3), (320, 2), (321, 2), (324, 5)])
def test_bracket_walks_to_the_tone(start, sweeps):
    ftone = 0.5 * (band_law(320) + band_law(321))
    notch, calls = counted(band_law)
    assert response.bracket(notch, start, ftone) == (320, 321)
    assert len(set(calls)) == sweeps


def test_bracket_keeps_a_notch_on_the_tone_below_it():
    ftone = band_law(300)
    assert response.bracket(band_law, 300, ftone) == (300, 301)
    assert response.bracket(band_law, 303, ftone) == (300, 301)


@pytest.mark.parametrize("start, ftone", [
    (response.BAND_STEPS - 2, band_law(response.BAND_STEPS - 1) * 1.001),
    (response.BAND_STEPS + 1, band_law(response.BAND_STEPS) * 0.999),
])
def test_bracket_never_crosses_a_band_end(start, ftone):
    with pytest.raises(BenchError):
        response.bracket(band_law, start, ftone)
