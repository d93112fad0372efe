import pytest

from hopin import probe

CORE = """* extracted
.subckt core a b vdd vss
X1 cm ncas drv_cd vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5
X2 vss cm drv_cd vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5
X3 cm vdd cell_cmgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 out cm
+ vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X5 cm b rep_rn vss sky130_fd_pr__nfet_01v8 w=9 l=0.5
X6 rep_rn cm vss vss sky130_fd_pr__nfet_01v8 w=9 l=2
X7 a b vss sky130_fd_pr__res_high_po w=1 l=2
C1 cm vss 1f
.ends core
.subckt other x
.ends other
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_gates_move_with_their_driver():
    lines = probe.subckt(CORE, "core")
    text = probe.break_net(lines, "cm", ["drv_cd"], True, "core_probed")
    found = devices(text)
    assert found["X1"][1] == "cm_drive"
    assert found["X2"][2] == "cm_drive"
    assert found["X3"][1] == "cm"
    assert found["X4"][2] == "cm"
    assert text.splitlines()[0] == ".subckt core_probed a b vdd vss cm cm_drive"
    assert text.splitlines()[-1] == ".ends core_probed"


def test_a_replica_keeps_its_gates_on_the_load_side():
    text = probe.break_net(probe.subckt(CORE, "core"), "cm", ["rep_rn"], False, "p")
    found = devices(text)
    assert found["X5"][1] == "cm_drive"
    assert found["X6"][2] == "cm"
    assert found["X1"][1] == "cm"


def test_a_net_that_no_driver_touches_fails():
    with pytest.raises(probe.ProbeError, match="no device"):
        probe.break_net(probe.subckt(CORE, "core"), "cm", ["nothing"], True, "p")


def test_a_net_with_no_load_left_fails():
    lines = [".subckt c cm vss", "X1 cm g d_x vss sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends c"]
    with pytest.raises(probe.ProbeError, match="load side"):
        probe.break_net(lines, "cm", ["d_x"], True, "p")


def test_a_port_named_like_the_drive_side_fails():
    lines = [".subckt c cm_drive vss", "X1 cm g d_x vss sky130_fd_pr__nfet_01v8 w=1 l=1",
             "X2 cm cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends c"]
    with pytest.raises(probe.ProbeError, match="already a port"):
        probe.break_net(lines, "cm", ["d_x"], True, "p")


def test_a_missing_or_open_subcircuit_fails():
    with pytest.raises(probe.ProbeError, match="no subcircuit"):
        probe.subckt(CORE, "biquad")
    with pytest.raises(probe.ProbeError, match="no .ends"):
        probe.subckt(".subckt core a\nX1 a b c d nfet\n", "core")
