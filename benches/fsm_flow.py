"""The calibration FSM through the stock OpenROAD flow, then OpenSTA at its slow and fast corners."""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin.bench import ROOT, BenchError, emit, main
from hopin.flow import route_violations, worst_slacks

CONFIG = os.path.join(ROOT, "flow", "fsm", "config.mk")
TOOLS = ["make", "yosys", "openroad", "klayout"]
LATE_DERATE = 1.05
EARLY_DERATE = 0.95

STA_SCRIPT = """read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -late {late}
set_timing_derate -early {early}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


def work_folder():
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    if signoff_folder:
        return os.path.join(os.path.abspath(signoff_folder), "orfs")
    return os.path.join(ROOT, "build", "fsm_flow")


def flow_home():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    home = os.environ["FLOW_HOME"]
    if not os.path.isfile(os.path.join(home, "Makefile")):
        raise BenchError(f"{home} holds no flow Makefile")
    return home


def flow_command(home, work, *targets):
    return ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base", *targets]


def corner_libraries(home, work):
    result = subprocess.run(flow_command(home, work, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("the flow cannot read its configuration: " + result.stderr.strip()[-500:])
    libraries = {}
    for line in result.stdout.splitlines():
        for corner in ("slow", "fast"):
            prefix = f"{corner.upper()}_LIB_FILES:"
            if line.startswith(prefix):
                paths = line[len(prefix):].split()
                if len(paths) != 1 or not os.path.isfile(paths[0]):
                    raise BenchError(f"{corner} corner Liberty is not one file: {line}")
                libraries[corner] = paths[0]
    if set(libraries) != {"slow", "fast"}:
        raise BenchError("the flow names no slow and fast Liberty")
    return libraries


def run_flow(home, work):
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        returncode = subprocess.run(flow_command(home, work), stdout=log, stderr=subprocess.STDOUT).returncode
    if returncode != 0:
        with open(log_path) as handle:
            tail = handle.read()[-2000:]
        raise BenchError(f"the flow failed (exit {returncode}), see {log_path}:\n{tail}")


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} does not exist")
    with open(path) as handle:
        return handle.read()


def corner_slacks(corner, liberty, results, work):
    """Worst setup and hold slack with only this corner's Liberty loaded."""
    script = os.path.join(work, f"sta_{corner}.tcl")
    log_path = os.path.join(work, f"sta_{corner}.log")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(liberty=liberty, results=results,
                                       late=LATE_DERATE, early=EARLY_DERATE))
    with open(log_path, "w") as log:
        returncode = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", script],
                                    cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    text = read(log_path)
    errors = [line for line in text.splitlines() if "[ERROR" in line or line.startswith("Error")]
    if returncode != 0 or errors:
        raise BenchError(f"OpenSTA failed at the {corner} corner (exit {returncode}): " + "; ".join(errors[:3]))
    return worst_slacks(text)


def body():
    home = flow_home()
    work = work_folder()

    # a fresh folder, so that make rebuilds every step and no old report is read
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    libraries = corner_libraries(home, work)
    run_flow(home, work)

    design = os.path.join("sky130hd", "hopin_fsm", "base")
    results = os.path.join(work, "results", design)
    drc, antenna = route_violations(read(os.path.join(work, "logs", design, "5_2_route.log")),
                                    read(os.path.join(work, "reports", design, "5_route_drc.rpt")))
    slacks = {corner: corner_slacks(corner, libraries[corner], results, work) for corner in ("slow", "fast")}

    # nets that break the antenna rule, not the pins on them
    emit("violations", drc + antenna)
    for corner in ("slow", "fast"):
        setup, hold = slacks[corner]
        emit(f"setup_slack_{corner}_ns", setup)
        emit(f"hold_slack_{corner}_ns", hold)


if __name__ == "__main__":
    main(body)
