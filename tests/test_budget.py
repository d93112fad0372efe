import importlib.util
import math
import os

import pytest

from hopin.bench import ROOT, BenchError
from hopin.measure import MeasureError

spec = importlib.util.spec_from_file_location("budget", os.path.join(ROOT, "benches", "budget.py"))
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

LOAD = "m.xdut.xbiquad.xgm3.xloadn.msky130_fd_pr__nfet_01v8"
TRIM = "m.xdut.xbiquad.xgm1a.xtrimp.msky130_fd_pr__nfet_01v8"
SUM_LOAD = "r.xdut.xbiquad.xload.rbody"
SUMMER = "m.xdut.xbiquad.xgms.xinp.msky130_fd_pr__pfet_01v8_lvt"


def summary(total=None):
    devices = {LOAD: 3e-6, TRIM: 2e-6, SUM_LOAD: 4e-6, SUMMER: 1e-6, "rinp": 0.5e-6}
    lines = [
        "inoise_total = 1.0e-3",
        f"onoise_total.{LOAD} = 3e-6",
        f"onoise_total.{LOAD}.id = 2.9e-6",
        f"onoise_total.{LOAD}.1overf = 0.77e-6",
        f"onoise_total.{TRIM} = 2e-6",
        f"onoise_total.{TRIM}.id = 2e-6",
        f"onoise_total_{SUM_LOAD} = 4e-6",
        f"onoise_total_{SUM_LOAD}_thermal = 4e-6",
        f"onoise_total_{SUM_LOAD}_1overf = 0",
        f"onoise_total.{SUMMER} = 1e-6",
        "onoise_total_rinp = 0.5e-6",
        "onoise_total_rinp_thermal = 0.5e-6",
    ]
    power = sum(value * value for value in devices.values())
    lines.insert(1, f"onoise_total = {math.sqrt(power) if total is None else total}")
    return "\n".join(lines) + "\n"


def read(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return budget.device_noise(budget.read_values(str(path)))


def test_devices_and_groups_from_a_summary(tmp_path):
    total, devices = read(tmp_path, summary())
    assert total == pytest.approx(math.sqrt(30.25e-12))
    assert set(devices) == {LOAD, TRIM, SUM_LOAD, SUMMER, "rinp"}
    groups = budget.noise_groups(devices)
    assert groups["gm3"] == pytest.approx(9e-12)
    assert groups["gm1"] == pytest.approx(4e-12)
    assert groups["sum_load"] == pytest.approx(16e-12)
    assert groups["gms"] == pytest.approx(1e-12)
    assert groups["rest"] == pytest.approx(0.25e-12)
    assert sum(groups.values()) == pytest.approx(total ** 2)


def test_roles_of_cell_devices(tmp_path):
    _, devices = read(tmp_path, summary())
    roles = budget.role_noise(devices)
    assert roles["tuned"][r"xload[pn]"] == pytest.approx(9e-12)
    assert roles["tuned"][r"xtrim[pn]"] == pytest.approx(4e-12)
    assert roles["summer"][r"xin[pn]"] == pytest.approx(1e-12)
    assert sum(roles["summer"].values()) == pytest.approx(1e-12)


def test_devices_that_miss_the_total_fail(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path, summary(total=7e-6))


def test_a_summary_without_total_fails(tmp_path):
    text = "\n".join(line for line in summary().splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(MeasureError):
        read(tmp_path, text)


def test_a_garbled_summary_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path, summary().replace("= 3e-6", "= 3e-6 V", 1))
    with pytest.raises(MeasureError):
        read(tmp_path, summary().replace("onoise_total_rinp = 0.5e-6", "onoise_total_rinp = nan"))
    with pytest.raises(MeasureError):
        read(tmp_path, summary().replace("onoise_total_rinp = 0.5e-6", "onoise_total_rinp = -0.5e-6"))


def instance_lines(text):
    return [line.split() for line in budget.logical_lines(text) if line[:1].lower() == "x"]


@pytest.mark.parametrize("parent", ["biquad", "hopin_analog"])
def test_every_block_gets_its_own_supply(parent):
    with open(os.path.join(ROOT, "cells", parent + ".spice")) as handle:
        text = handle.read()
    split = budget.split_supplies(text, parent)
    for tokens in instance_lines(split):
        if tokens[0].lower() in budget.SUPPLY_PASS[parent]:
            continue
        assert "vdd" not in tokens[1:], tokens[0]
    assert len(instance_lines(split)) == len(instance_lines(text))
    nets = {token for tokens in instance_lines(split) for token in tokens if token.startswith("vdd_")}
    assert nets == {"vdd_" + key for _, key in budget.SUPPLY_RULES[parent]}


def test_a_block_outside_every_supply_group_fails():
    with open(os.path.join(ROOT, "cells", "biquad.spice")) as handle:
        text = handle.read()
    text = text.replace(".ends biquad", "xspare bpp bpn vdd vss spare\n.ends biquad")
    with pytest.raises(BenchError):
        budget.split_supplies(text, "biquad")


def test_continuation_and_comment_survive():
    text = ".subckt top a vdd vss\nxbias a\n+ b vdd vss bias ; beta multiplier\nxdac a vdd vss dac\n" \
           "xmux a vdd vss mux\nxbuffer a vdd vss buffer\nxtap a vdd vss tap\nxlima a vdd vss limiter\n" \
           "xic0b a vss vss vdd vdd b inv\n.ends top\n"
    split = budget.split_supplies(text, "hopin_analog")
    assert "xbias a b vdd_bias vss bias ; beta multiplier" in split
    assert "xic0b a vss vss vdd_receivers vdd_receivers b inv" in split
