import importlib.util
import os
import re

import pytest

from hopin.bench import ROOT

spec = importlib.util.spec_from_file_location("fold", os.path.join(ROOT, "layout", "fold.py"))
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)

CASE = os.path.join(ROOT, "tests", "cases", "fold_core.spice")


def folded_lines():
    with open(CASE) as handle:
        text, before, after = fold.fold(handle.read())
    return text.splitlines(), before, after


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_fingers_fold_across_a_swapped_drain():
    lines, before, after = folded_lines()
    assert (before, after) == (8, 4)
    fingers = [line for line in lines if line.startswith("X0 ")]
    assert len(fingers) == 1
    values = params(fingers[0])
    assert values["m"] == values["mult"] == "3"
    # drain is the net that sorts first, so the junctions follow it
    assert fingers[0].split()[1:5] == ["vss", "a", "y", "vss"]
    assert float(values["ad"]) * 3 == pytest.approx(0.29 + 0.29 + 0.0)
    assert float(values["as"]) * 3 == pytest.approx(0.58 + 0.58 + 0.0)
    assert float(values["pd"]) * 3 == pytest.approx(2.29 + 2.29)
    assert float(values["ps"]) * 3 == pytest.approx(4.58 + 4.58)


def test_other_length_gate_or_model_stays_apart():
    lines, _, _ = folded_lines()
    assert any(line.startswith("X3 ") and "l=1" in line and "m=1" in line for line in lines)
    assert any(line.startswith("X4 ") and "pfet" in line for line in lines)


def test_mim_units_fold_and_wiring_is_kept():
    lines, _, _ = folded_lines()
    mim = [line for line in lines if "cap_mim" in line]
    assert len(mim) == 1 and params(mim[0])["mf"] == "2"
    assert "C0 y vss 1.5e-15" in lines
    assert "C1 a b 2e-16" in lines
    assert "X7 a b vss sky130_fd_pr__res_high_po w=5 l=2" in lines
    assert lines[-1] == ".ends core"


def test_small_couplings_move_to_ground():
    lines, _, _ = folded_lines()
    lumped = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Clumped")}
    assert lumped == pytest.approx({"a": 8e-17, "y": 5e-17, "b": 3e-17})
    assert all(line.split()[2] == "vss" for line in lines if line.startswith("Clumped"))
    assert "C4 y vss 4e-17" in lines
    assert not any(line.startswith(("C2 ", "C3 ")) for line in lines)


GARBLED = [
    ".subckt core a\nX0 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends core\n",
    ".subckt core a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1\n.ends core\n",
    ".subckt core a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "+ w=1\n",
    ".subckt core a\nM0 a a a a nch w=1 l=1\n.ends core\n",
    ".subckt core a\nC0 a vss\n.ends core\n",
    ".subckt core a\nC0 a vss 1e-15x\n.ends core\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_input_fails(text):
    with pytest.raises(fold.FoldError):
        fold.fold(text)
