import os
import stat
import sys

import pytest

from hopin import bench


def test_watch_returns_exit_code(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code = bench.watch([sys.executable, "-c", "sum(range(10**6)); raise SystemExit(3)"],
                           str(tmp_path), log, stall=5, poll=0.1)
    assert code == 3


def test_watch_reports_a_process_without_cpu(tmp_path):
    with open(tmp_path / "log", "w") as log:
        code = bench.watch([sys.executable, "-c", "import time; time.sleep(30)"],
                           str(tmp_path), log, stall=1, poll=0.1)
    assert code is None


def test_watch_keeps_a_busy_process(tmp_path):
    busy = "import time\nend = time.monotonic() + 2\nwhile time.monotonic() < end: pass\n"
    with open(tmp_path / "log", "w") as log:
        code = bench.watch([sys.executable, "-c", busy], str(tmp_path), log,
                           stall=1, poll=0.1)
    assert code == 0


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench, "STALL", 1)
    monkeypatch.setattr(bench, "POLL", 0.1)
    return tools, bench.Corner()


def test_run_gives_up_after_the_restarts(corner, capsys):
    tools, run = corner
    fake_ngspice(tools, "sleep 30")
    with pytest.raises(bench.BenchError, match="stalled in every one of 3 starts"):
        run.run("deck", "* deck\n", restarts=2)
    assert capsys.readouterr().err.count("restart") == 2


def test_run_fails_on_an_error_line(corner):
    tools, run = corner
    fake_ngspice(tools, "echo 'Error: no such device'")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        run.run("deck", "* deck\n")


def test_run_returns_the_log(corner):
    tools, run = corner
    fake_ngspice(tools, "echo 'gain = 2'")
    assert "gain = 2" in run.run("deck", "* deck\n")


def test_run_fails_when_the_cosimulation_has_no_image(corner):
    tools, run = corner
    fake_ngspice(tools, "echo '/tmp/x/hopin_fsm.vvp: Unable to open input file.'")
    with pytest.raises(bench.BenchError, match="Unable to open"):
        run.run("deck", "* deck\n")


def test_a_drawn_parent_comes_from_the_netlist(tmp_path, corner):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n.subckt gm_tuned a b\n.ends gm_tuned\n")
    _, here = corner
    assert "cells/biquad.spice" in here.includes()
    netlist.write_text(".SUBCKT Biquad vip vin\n.ends biquad\n.subckt gm_tuned a b\n.ends\n")
    lines = here.includes().splitlines()
    assert not any(line.endswith("cells/biquad.spice") for line in lines)
    assert any(line.endswith("cells/hopin_analog.spice") for line in lines)
    assert lines[1] == f".include {netlist}"
