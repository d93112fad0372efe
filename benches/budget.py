"""Core budget at the notch: node swing, cell compression, noise shares and supply current."""

import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from hopin import measure
from hopin.bench import ROOT, BenchError, Corner, emit, main
from hopin import response
from hopin.response import levels

# kept codes (code, half step): 20 MHz from a calibrate run, 24 MHz from the response bench's search
KEPT = {"tt": {20e6: (146, 0), 24e6: (216, 1)}}
REFERENCE = 20e6
TOP = 24e6

# differential peaks at the source, in V
INTERFERER = 0.1
SMALL = 0.01
IDLE = 0.3e-6
SETTLE_PERIODS = 10
FIT_PERIODS = 10

NOISE_START = 1e6
NOISE_STOP = 60e6
NOISE_LIMIT = 400e-6
POWER_LIMIT = 5e-3
W0_BUDGET = 0.25
SUM_CHECK = 0.01
PHASE_CHECK = 0.5e-3

DOC = os.path.join(ROOT, "doc", "budget.rst")
COMMAND = "make budget"

NODES = [
    ("vi", "xdut.vip", "xdut.vin"),
    ("bp", "xdut.bpp", "xdut.bpn"),
    ("lp", "xdut.xbiquad.lpp", "xdut.xbiquad.lpn"),
    ("sum", "xdut.sump", "xdut.sumn"),
    ("out", "out_p", "out_n"),
]

# supply groups, by instance name inside each parent
SUPPLY_RULES = {
    "hopin_analog": [
        (r"xbias", "bias"),
        (r"xdac", "dac"),
        (r"xmux", "mux"),
        (r"xbuffer", "buffer"),
        (r"xtap", "taps"),
        (r"xlim[ab]|xswap|xpd", "limiters"),
        (r"xi\w+|xqe\w+|xbc\d", "receivers"),
    ],
    "biquad": [
        (r"xbias", "core_bias"),
        (r"xgm[12][a-c]?", "gm12"),
        (r"xgm[34]", "gm34"),
        (r"xgm[fs]", "summer"),
        (r"xcmfbbp", "cmfb_bp"),
        (r"xcmfblp", "cmfb_lp"),
        (r"xcmfbsum", "cmfb_sum"),
        (r"xlead\w+|xleak\w+", "leads"),
    ],
}
# the biquad's own instances are split inside its copy
SUPPLY_PASS = {"hopin_analog": {"xbiquad"}, "biquad": set()}

SUPPLY_LABELS = [
    ("bias", "bias cell"),
    ("dac", "DAC"),
    ("core_bias", "core_bias"),
    ("gm12", "tuned cells gm1, gm2"),
    ("gm34", "tuned cells gm3, gm4"),
    ("summer", "summer gmf, gms"),
    ("cmfb_bp", "CMFB bp"),
    ("cmfb_lp", "CMFB lp"),
    ("cmfb_sum", "CMFB sum"),
    ("leads", "grounded leads and their sinks"),
    ("buffer", "buffer"),
    ("taps", "taps"),
    ("limiters", "limiters, swap and pd (idle)"),
    ("mux", "input mux"),
    ("receivers", "control receivers"),
]

# noise groups, by instance path; the first match wins
NOISE_RULES = [
    ("gm1", r"xdut\.xbiquad\.xgm1[a-c]?\."),
    ("gm2", r"xdut\.xbiquad\.xgm2[a-c]?\."),
    ("gm3", r"xdut\.xbiquad\.xgm3\."),
    ("gm4", r"xdut\.xbiquad\.xgm4\."),
    ("gmf", r"xdut\.xbiquad\.xgmf\."),
    ("gms", r"xdut\.xbiquad\.xgms\."),
    ("sum_load", r"xdut\.xbiquad\.xload\."),
    ("cmfb_bp", r"xdut\.xbiquad\.xcmfbbp\."),
    ("cmfb_lp", r"xdut\.xbiquad\.xcmfblp\."),
    ("cmfb_sum", r"xdut\.xbiquad\.xcmfbsum\."),
    ("core_bias", r"xdut\.xbiquad\.xbias\."),
    ("followers", r"xdut\.xbuffer\.xf[pn]\."),
    ("buffer_sources", r"xdut\.xbuffer\."),
    ("mux", r"xdut\.xmux\."),
    ("bias", r"xdut\.xbias\."),
    ("dac", r"xdut\.xdac\."),
]
NOISE_LABELS = {
    "gm1": "gm1 groups", "gm2": "gm2 groups", "gm3": "gm3", "gm4": "gm4", "gmf": "gmf", "gms": "gms",
    "sum_load": "sum load resistor", "cmfb_bp": "CMFB bp", "cmfb_lp": "CMFB lp", "cmfb_sum": "CMFB sum",
    "core_bias": "core_bias", "followers": "buffer followers", "buffer_sources": "buffer current sources",
    "mux": "input mux", "bias": "bias cell", "dac": "DAC", "rest": "rest",
}
CELL_GROUPS = {"tuned": ("gm1", "gm2", "gm3", "gm4"), "summer": ("gmf", "gms")}
ROLES = [
    (r"xtail[pn]", "tail sources"),
    (r"xin[pn]", "input pair"),
    (r"xdeg", "degeneration"),
    (r"xcas[pn]", "PMOS cascodes"),
    (r"xncas[pn]", "NMOS cascodes"),
    (r"xload[pn]", "NMOS loads"),
    (r"xtrim[pn]", "NMOS CM share"),
    (r"x\w+", "enable switches"),
]

# cells of the compression runs, each with the unit count and CMFB size of the node that it drives
CELLS = [
    ("deg1", "itune pcas ncas nload {cm} vdd vss vdd vss gm_tuned units=4 deg=1",
     "itune ncas vdd vss cmfb units=1"),
    ("deg2", "itune pcas ncas nload {cm} vdd vss vdd vss gm_tuned units=5 deg=2",
     "itune ncas vdd vss cmfb units=1"),
    ("sum", "ib_core spcas sncas snload {cm} vdd vss gm_sum units=13", "ib_cmfb sncas vdd vss cmfb units=3"),
    ("sums", "ib_core spcas sncas snload {cm} vdd vss gm_sum units=14 deg=1.07",
     "ib_cmfb sncas vdd vss cmfb units=3"),
]
CELL_NAMES = {"deg1": "gm_tuned, deg=1", "deg2": "gm_tuned units=5 deg=2", "sum": "gm_sum units=13",
              "sums": "gm_sum units=14 deg=1.07"}
# the summer shares its outputs with a second, idle cell, as gmf and gms do
SHARED = {"sum", "sums"}
INSTANCES = [
    ("gm1", "deg1", "vi"),
    ("gm2", "deg1", "bp"),
    ("gm3", "deg2", "bp"),
    ("gm4", "deg2", "lp"),
    ("gmf", "sum", "vi"),
    ("gms", "sums", "bp"),
]
# each run drives one instance of every cell
DRIVES = [("gm1", "gm3", "gmf"), ("gm2", "gm4", "gms")]
HELD_LOAD = 100


# netlist copies with one supply net per block

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text, parent):
    """Parent netlist with each instance's vdd renamed to its block's global supply net."""
    rules = SUPPLY_RULES[parent]
    used = set()
    out = []
    for line in logical_lines(text):
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        match = re.search(r"\s[;$]", line)
        body, comment = (line[:match.start()], line[match.start():]) if match else (line, "")
        tokens = body.split()
        name = tokens[0].lower()
        if "vdd" not in tokens[1:] or name in SUPPLY_PASS[parent]:
            out.append(line)
            continue
        group = next((key for pattern, key in rules if re.fullmatch(pattern, name)), None)
        if group is None:
            raise BenchError(f"{parent}: instance {name} draws from vdd but belongs to no supply group")
        used.add(group)
        tokens = [tokens[0]] + [f"vdd_{group}" if token == "vdd" else token for token in tokens[1:]]
        out.append(" ".join(tokens) + comment)
    missing = {key for _, key in rules} - used
    if missing:
        raise BenchError(f"{parent}: no instance found for supply groups {sorted(missing)}")
    return "\n".join(out) + "\n"


def supply_groups():
    return [key for rules in SUPPLY_RULES.values() for _, key in rules]


def write_split(corner):
    for parent in ("biquad", "hopin_analog"):
        with open(os.path.join(ROOT, "cells", parent + ".spice")) as handle:
            text = split_supplies(handle.read(), parent)
        with open(corner.path(parent + "_split.spice"), "w") as handle:
            handle.write(text)


# decks

def analog_deck(corner, code, half, saves, analyses, amplitude=0.0, delay=0.0, frequency=REFERENCE):
    """hopin_analog at a fixed code, driven from 50 ohm, with every block on its own supply ammeter.

    amplitude is the differential peak at the source, before the 50 ohm.
    """
    groups = supply_groups()
    includes = "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {corner.path('biquad_split.spice')}",
        f".include {corner.path('hopin_analog_split.spice')}",
        f".global {' '.join('vdd_' + group for group in groups)}",
    ])
    ammeters = "\n".join(f"vsup_{group} vdd vdd_{group} 0" for group in groups)
    stimulus = f"dc 0 ac 0.5 sin(0 {amplitude / 2} {frequency} {delay})"
    return response.analog_deck(corner, code, half, "save " + saves if saves else "", analyses,
                                stimulus=stimulus, includes=includes, supplies=ammeters)


def cell_deck(corner, code, half, analyses):
    """Bias cell, DAC at the code and core_bias feeding one cell of each kind with its own CMFB."""
    vdd = corner.vdd
    bits = levels(code & 63, 6, vdd)
    controls = "\n".join(f"vc{bit} c{bit} 0 {level}\nvcb{bit} c{bit}b 0 {vdd - level}"
                         for bit, level in enumerate(bits))
    cells = []
    for key, cell, cmfb in CELLS:
        cells.append(f"""va{key}p {key}inp vcm dc 0 sin(0 0 {REFERENCE})
va{key}n {key}inn vcm dc 0 sin(0 0 {REFERENCE})
x{key} {key}inp {key}inn {key}outp {key}outn {cell.format(cm=key + 'cm')}
x{key}cm {key}outp {key}outn vcm {key}cm {cmfb}
vm{key} {key}outp {key}mid 0
rl{key} {key}mid {key}outn {HELD_LOAD}""")
        if key in SHARED:
            cells.append(f"x{key}idle vcm vcm {key}outp {key}outn {cell.format(cm=key + 'cm')}")
    return f"""budget cells at a fixed dac code
.include {corner.header}
.include {corner.netlist}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
xbiascell en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhb ib_buf vdd hold
xht ib_tap vdd hold
xha ib_lima vdd hold
xhl ib_limb vdd hold
{controls}
vh h 0 {vdd if half else 0}
vhb hb 0 {0 if half else vdd}
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune_dac vdd vss dac
vitune itune itune_dac 0
xcore itune ib_core ib_cmfb vcm pcas ncas nload spcas sncas snload vdd vss core_bias
{chr(10).join(cells)}
.control
set num_threads=1
option reltol=1e-4
{analyses}
.endc
.end
"""


# read-outs

def read_values(path):
    """name = value lines printed by ngspice."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                number_value = float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a name = number line: {line.strip()!r}")
            if not equals or not name.strip() or not math.isfinite(number_value):
                raise measure.MeasureError(f"{path}:{number}: not a name = number line: {line.strip()!r}")
            values[name.strip()] = number_value
    if not values:
        raise measure.MeasureError(f"{path}: no values")
    return values


def device_noise(values):
    """Integrated output noise per device, in V rms, from ngspice's noise2 plot.

    With a points-per-summary argument ngspice adds onoise_total.<element>
    for each device and onoise_total.<element>.<generator> (or _<generator>)
    for each of its generators. A name that extends another by one field is a
    generator and is dropped. The devices must add up, in power, to the total.
    """
    if "onoise_total" not in values:
        raise measure.MeasureError("no onoise_total in the noise summary")
    total = values["onoise_total"]
    elements = {}
    for name, value in values.items():
        match = re.fullmatch(r"onoise_total[._](.+)", name)
        if match:
            if value < 0:
                raise measure.MeasureError(f"{name} is negative")
            elements[match.group(1)] = value
    if not elements:
        raise measure.MeasureError("the noise summary has no per-device entries")
    devices = {}
    for element, value in elements.items():
        parent = re.fullmatch(r"(.+)[._][^._]+", element)
        if parent and parent.group(1) in elements:
            continue
        devices[element] = value
    power = sum(value * value for value in devices.values())
    if total <= 0 or abs(power / total ** 2 - 1) > SUM_CHECK:
        raise measure.MeasureError(
            f"devices add up to {math.sqrt(power) * 1e6:.1f} uV against a total of {total * 1e6:.1f} uV")
    return total, devices


def instance_path(element):
    """Instance path of a noise element: m.xdut.x1.m0 -> xdut.x1.m0, rinp -> rinp."""
    return re.sub(r"^[a-z]\.", "", element.lower())


def noise_groups(devices):
    """Noise power of each group in NOISE_RULES, and the rest."""
    power = {key: 0.0 for key, _ in NOISE_RULES}
    power["rest"] = 0.0
    for element, value in devices.items():
        path = instance_path(element)
        key = next((key for key, pattern in NOISE_RULES if re.match(pattern, path)), "rest")
        power[key] += value * value
    return power


def role_noise(devices):
    """Noise power of the tuned cells and the summer by device role."""
    table = {cells: {role: 0.0 for role, _ in ROLES} for cells in CELL_GROUPS}
    for element, value in devices.items():
        path = instance_path(element)
        for cells, keys in CELL_GROUPS.items():
            for key in keys:
                pattern = dict(NOISE_RULES)[key]
                match = re.match(pattern + r"(x\w+?)\.", path)
                if not match:
                    continue
                role = next((role for role, _ in ROLES if re.fullmatch(role, match.group(1))), None)
                if role is None:
                    raise measure.MeasureError(f"{path}: device of no known role")
                table[cells][role] += value * value
    return table


def fundamental(t, y, frequency=REFERENCE, periods=FIT_PERIODS, end=None):
    return measure.tone_fit(t, y, frequency, periods, end)[1]


def mean_window(t, y, start, stop):
    if np.count_nonzero((t >= start) & (t <= stop)) < 4:
        raise measure.MeasureError(f"fewer than 4 points between {start} and {stop} s")
    return float(np.mean(np.interp(np.linspace(start, stop, 1001), t, y)))


def idle_currents(t, columns):
    """Mean supply current of each block over the idle part, which must have settled."""
    currents = {}
    for group, y in columns.items():
        early = mean_window(t, y, IDLE / 3, 2 * IDLE / 3)
        late = mean_window(t, y, 2 * IDLE / 3, IDLE)
        if abs(late - early) > 0.01 * abs(late) + 1e-7:
            raise measure.MeasureError(f"supply current of {group} still moves: {early:.4g} A, then {late:.4g} A")
        currents[group] = late
    return currents


# runs

def transient(corner, name, code, half, amplitude):
    """Idle part for supply current, then the tone at the source for swing."""
    stop = IDLE + (SETTLE_PERIODS + FIT_PERIODS) / REFERENCE
    groups = supply_groups()
    nodes = " ".join(f"{p} {n}" for _, p, n in NODES)
    branches = " ".join(f"vsup_{group}#branch" for group in groups)
    vectors = " ".join(f"v({p},{n})" for _, p, n in NODES) + " " + " ".join(
        f"i(vsup_{group})" for group in groups)
    analyses = f"""tran 0.1n {stop} 0 0.25n
wrdata {corner.path(name + '.txt')} {vectors}"""
    corner.run(name, analog_deck(corner, code, half, f"{nodes} {branches} vdd#branch", analyses,
                                 amplitude=amplitude, delay=IDLE))
    table = measure.read_table(corner.path(name + ".txt"), 2 * (len(NODES) + len(groups)))
    t = table[:, 0]
    swing = {}
    for index, (node, _, _) in enumerate(NODES):
        swing[node] = fundamental(t, table[:, 2 * index + 1], end=stop)
    columns = {group: table[:, 2 * (len(NODES) + index) + 1] for index, group in enumerate(groups)}
    return swing, idle_currents(t, columns)


def idle(corner, name, code, half):
    groups = supply_groups()
    analyses = f"""tran 0.1n {IDLE} 0 1n
wrdata {corner.path(name + '.txt')} {' '.join(f'i(vsup_{group})' for group in groups)}"""
    branches = " ".join(f"vsup_{group}#branch" for group in groups)
    corner.run(name, analog_deck(corner, code, half, branches, analyses))
    table = measure.read_table(corner.path(name + ".txt"), 2 * len(groups))
    t = table[:, 0]
    return idle_currents(t, {group: table[:, 2 * index + 1] for index, group in enumerate(groups)})


def phase_slope(corner, name, code, half):
    """bp phase against vi at the reference and its slope against ln f, from .ac."""
    low, high = REFERENCE * 0.995, REFERENCE * 1.005
    analyses = f"""ac lin 3 {low} {high}
let ratio = v(xdut.bpp,xdut.bpn)/v(xdut.vip,xdut.vin)
wrdata {corner.path(name + '.txt')} real(ratio) imag(ratio)"""
    corner.run(name, analog_deck(corner, code, half, "xdut.bpp xdut.bpn xdut.vip xdut.vin", analyses))
    table = measure.read_table(corner.path(name + ".txt"), 4)
    phases = np.unwrap(np.arctan2(table[:, 3], table[:, 1]))
    return phases[1], (phases[2] - phases[0]) / math.log(high / low)


def output_noise(corner, name, code, half):
    summary = corner.path(name + ".txt")
    analyses = f"""noise v(out_p,out_n) vinp dec 40 {NOISE_START} {NOISE_STOP} 1
print noise2.all > {summary}"""
    corner.run(name, analog_deck(corner, code, half, "", analyses))
    return device_noise(read_values(summary))


def read_tune(path):
    values = read_values(path)
    if "i(vitune)" not in values:
        raise BenchError("the cell deck printed no tune current")
    return abs(values["i(vitune)"])


def compression(corner, name, code, half, swing):
    """Large-signal gm at each instance's input swing against gm at a tenth of it, outputs held."""
    stop = 0.6e-6
    kinds = {label: (key, node) for label, key, node in INSTANCES}
    runs = {"small": {key: SMALL / INTERFERER * swing["vi"][0] for key, *_ in CELLS}}
    for drive in DRIVES:
        runs["_".join(drive)] = {kinds[label][0]: swing[kinds[label][1]][0] for label in drive}
    lines = []
    for run, amplitudes in runs.items():
        for key, amplitude in amplitudes.items():
            lines += [f"alter va{key}p sin = [ 0 {amplitude / 2} {REFERENCE} ]",
                      f"alter va{key}n sin = [ 0 {-amplitude / 2} {REFERENCE} ]"]
        lines += [f"tran 0.1n {stop} 0 0.1n",
                  f"wrdata {corner.path(f'{name}_{run}.txt')} " + " ".join(f"i(vm{key})" for key, *_ in CELLS),
                  "destroy all"]
    lines += ["op", f"print i(vitune) > {corner.path(name + '_itune.txt')}"]
    corner.run(name, cell_deck(corner, code, half, "\n".join(lines)))

    gm = {}
    for run, amplitudes in runs.items():
        table = measure.read_table(corner.path(f"{name}_{run}.txt"), 2 * len(CELLS))
        for index, (key, *_) in enumerate(CELLS):
            current = fundamental(table[:, 0], table[:, 2 * index + 1], end=stop)[0]
            gm[run, key] = current / amplitudes[key]
    result = {}
    for drive in DRIVES:
        for label in drive:
            key, node = kinds[label]
            small = gm["small", key]
            result[label] = (small, gm["_".join(drive), key] / small - 1, swing[node][0])
    return result, read_tune(corner.path(name + "_itune.txt"))


def tune_current(corner, name, code, half):
    corner.run(name, cell_deck(corner, code, half, f"op\nprint i(vitune) > {corner.path(name + '.txt')}"))
    return read_tune(corner.path(name + ".txt"))


# document

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += ["     - " + str(cell) for cell in row[1:]]
    return "\n".join(lines)


def run_note():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def run_folder(corner):
    folder = os.path.relpath(os.path.realpath(corner.folder), os.path.realpath(ROOT))
    return "" if folder.startswith("..") else f" (run folder {folder})"


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return match.group(1) if match else "unknown"


def document(corner, codes, swing, cells, shift_cells, shift_circuit, noise, roles, currents, itune, seconds,
             tree):
    (code, half), (code_top, half_top) = codes[REFERENCE], codes[TOP]
    vi = swing["vi"][0]
    total_noise, groups = noise
    total_noise_power = total_noise ** 2
    power = {tone: corner.vdd * sum(currents[tone].values()) for tone in currents}
    phases = {node: round(math.degrees(math.remainder(swing[node][1] - swing["vi"][1], 2 * math.pi)), 1) + 0.0
              for node, *_ in NODES}
    lines = [
        "Core budget",
        "===========",
        "",
        "This page is generated by ``{}`` (``signoff sim signoff/hopin.toml budget --corner {} --samples 0``) "
        "and is not edited by hand. The run that wrote it simulated the schematic netlists of {} at {}, {:g} V "
        "and {:g} C with ngspice {} in {:.0f} CPU seconds{}. Every figure is from the schematic netlists "
        "under cells/, and none from an extracted layout.".format(
            COMMAND, corner.name, tree, corner.name, corner.vdd, corner.temp, ngspice_version(), seconds,
            run_folder(corner)),
        "",
        "The reference point is the notch at {:.0f} MHz: code {} with the half step {} (band {}, DAC code {}), "
        "the code that a calibrate run kept. Supply figures are also given at code {} with the half step {} "
        "(band {}, DAC code {}), which the response bench's search picks for {:.0f} MHz. Q is 1, and the "
        "analog part is driven through 50 Ohm per side and loaded with 2 pF and 10 kOhm per side.".format(
            REFERENCE / 1e6, code, "on" if half else "off", code >> 6, code & 63,
            code_top, "on" if half_top else "off", code_top >> 6, code_top & 63, TOP / 1e6),
        "",
        "Swing",
        "-----",
        "",
        "A {:.0f} mVpp differential interferer at {:.0f} MHz is applied at the source after {:.1f} us of idle. "
        "Each swing is the differential amplitude (peak) of the {:.0f} MHz fundamental over the last {} periods "
        "of a {}-period burst.".format(2 * INTERFERER * 1e3, REFERENCE / 1e6, IDLE * 1e6, REFERENCE / 1e6,
                                        FIT_PERIODS, SETTLE_PERIODS + FIT_PERIODS),
        "",
        table(["Node", "Swing (mV peak)", "Against vi", "Phase against vi (deg)"],
              [[node, f"{swing[node][0] * 1e3:.2f}", f"{swing[node][0] / vi:.3f}", f"{phases[node]:.1f}"]
               for node, *_ in NODES]),
        "",
        "Compression",
        "-----------",
        "",
        "Each cell kind is simulated alone with its own CMFB (unit counts and CMFB size as on the node that "
        "it drives), biased by the bias cell, the DAC at DAC code {} and core_bias (tune current {:.2f} uA). "
        "The input is driven at the swing of the instance's input node, and the outputs are held by {} Ohm "
        "across them, so the figure is the input stage's compression alone. Compression is the {:.0f} MHz "
        "fundamental of the output current over the input amplitude, against the same at a tenth of that "
        "amplitude, less 1.".format(code & 63, itune[REFERENCE] * 1e6, HELD_LOAD, REFERENCE / 1e6),
        "",
        table(["Instance", "Cell", "Input", "Input swing (mV peak)", "Small-signal gm (uS)", "Compression (%)"],
              [[label, CELL_NAMES[key], node, f"{cells[label][2] * 1e3:.2f}", f"{cells[label][0] * 1e6:.1f}",
                f"{cells[label][1] * 100:+.3f}"] for label, key, node in INSTANCES]),
        "",
        "w0 goes as the square root of gm3 gm4, so the interferer moves it by half the sum of their "
        "compressions. The loop's own figure compares the bp phase against vi at {:.0f} MHz under the "
        "interferer with the same at a tenth of its amplitude, and divides the difference by the slope of "
        "that phase against ln f from .ac.".format(REFERENCE / 1e6),
        "",
        table(["w0 shift under the interferer", "Figure (%)", "Budget (%)"],
              [["from gm3 and gm4 alone", f"{shift_cells * 100:+.3f}", f"{W0_BUDGET:.2f}"],
               ["in the loop, from the bp phase", f"{shift_circuit * 100:+.3f}", f"{W0_BUDGET:.2f}"]]),
        "",
        "Noise",
        "-----",
        "",
        ".noise of the differential output from {:.0f} to {:.0f} MHz (40 points a decade) with per-device "
        "contributions, grouped by instance path. The buffer current sources and the DAC are listed apart "
        "from the rest, which holds the leads, band switches, taps, limiters, receivers and the 50 Ohm and "
        "10 kOhm terminations. Noise that enters both halves of a cell alike, such as that of core_bias, "
        "the bias cell and the DAC on the shared bias lines, cancels at the differential output of a "
        "matched schematic.".format(NOISE_START / 1e6, NOISE_STOP / 1e6),
        "",
        table(["Group", "Noise (uV rms)", "Share of the noise power (%)"],
              [[NOISE_LABELS[key], f"{math.sqrt(value) * 1e6:.1f}", f"{100 * value / total_noise_power:.1f}"]
               for key, value in groups.items()]
              + [["total, against a limit of {:.0f}".format(NOISE_LIMIT * 1e6), f"{total_noise * 1e6:.1f}",
                  "100.0"]]),
        "",
        "The same noise of the gm cells, by device role:",
        "",
        table(["Role", "Tuned cells gm1 to gm4 (uV rms)", "Summer gmf, gms (uV rms)"],
              [[label, f"{math.sqrt(roles['tuned'][role]) * 1e6:.1f}",
                f"{math.sqrt(roles['summer'][role]) * 1e6:.1f}"] for role, label in ROLES]),
        "",
        "Supply current",
        "--------------",
        "",
        "Each block's vdd connection is split out, in a copy of the biquad and hopin_analog netlists made by "
        "the generator, onto its own net with a zero-volt source from vdd, so a current is counted in the "
        "block where it enters from vdd (a mirror's reference current counts in the block that holds the "
        "diode). The figures are means over the settled idle part of a transient with the limiters disabled.",
        "",
        table(["Block", f"Current at code {code} (uA)", f"Power at code {code} (mW)",
               f"Current at code {code_top} (uA)", f"Power at code {code_top} (mW)"],
              [[label] + [text for tone in (REFERENCE, TOP) for text in (
                  f"{currents[tone][key] * 1e6:.1f}", f"{currents[tone][key] * corner.vdd * 1e3:.3f}")]
               for key, label in SUPPLY_LABELS]
              + [["total"] + [text for tone in (REFERENCE, TOP) for text in (
                  f"{sum(currents[tone].values()) * 1e6:.1f}", f"{power[tone] * 1e3:.3f}")]]),
        "",
        "The total is {:.3f} mW at code {} and {:.3f} mW at code {}, against a limit of {:.1f} mW. The tune "
        "current is {:.2f} uA at code {} and {:.2f} uA at code {}.".format(
            power[REFERENCE] * 1e3, code, power[TOP] * 1e3, code_top, POWER_LIMIT * 1e3,
            itune[REFERENCE] * 1e6, code, itune[TOP] * 1e6, code_top),
        "",
    ]
    return "\n".join(lines)


def run():
    corner = Corner()
    if corner.name not in KEPT:
        raise BenchError(f"no kept codes are known at corner {corner.name}")
    codes = KEPT[corner.name]
    tree = run_note()
    code, half = codes[REFERENCE]
    code_top, half_top = codes[TOP]
    write_split(corner)

    swing, idle_reference = transient(corner, "interferer", code, half, INTERFERER)
    small_swing, _ = transient(corner, "interferer_small", code, half, SMALL)
    phase, slope = phase_slope(corner, "phase", code, half)
    if slope >= 0:
        raise BenchError("the bp phase does not fall with frequency near the notch")
    small_phase = small_swing["bp"][1] - small_swing["vi"][1]
    small_error = math.remainder(small_phase - phase, 2 * math.pi)
    if abs(small_error) > PHASE_CHECK:
        raise BenchError(f"the small-signal transient and .ac disagree on the bp phase by "
                         f"{small_error * 1e3:.2f} mrad")
    lag = math.remainder(swing["bp"][1] - swing["vi"][1] - small_phase, 2 * math.pi)
    shift_circuit = -lag / slope

    cells, itune_reference = compression(corner, "cells", code, half, swing)
    shift_cells = math.sqrt((1 + cells["gm3"][1]) * (1 + cells["gm4"][1])) - 1
    itune_top = tune_current(corner, "cells_top", code_top, half_top)

    total_noise, devices = output_noise(corner, "noise", code, half)
    groups = noise_groups(devices)
    roles = role_noise(devices)

    currents = {REFERENCE: idle_reference, TOP: idle(corner, "idle_top", code_top, half_top)}

    for node, *_ in NODES:
        emit(f"swing_{node}_mv", swing[node][0] * 1e3)
    for label, _, _ in INSTANCES:
        emit(f"compression_{label}_pct", cells[label][1] * 100)
    emit("w0_shift_pct", shift_cells * 100)
    emit("w0_shift_circuit_pct", shift_circuit * 100)
    emit("small_signal_phase_error_mrad", small_error * 1e3)
    emit("noise_uvrms", total_noise * 1e6)
    for key, value in groups.items():
        emit(f"noise_{key}_uvrms", math.sqrt(value) * 1e6)
    for tone, name in ((REFERENCE, "power_mw"), (TOP, "power_top_mw")):
        emit(name, corner.vdd * sum(currents[tone].values()) * 1e3)
    for key, _ in SUPPLY_LABELS:
        emit(f"current_{key}_ua", currents[REFERENCE][key] * 1e6)
        emit(f"current_{key}_top_ua", currents[TOP][key] * 1e6)
    emit("itune_ua", itune_reference * 1e6)
    emit("itune_top_ua", itune_top * 1e6)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    emit("cpu_s", seconds)
    text = document(corner, codes, swing, cells, shift_cells, shift_circuit, (total_noise, groups), roles,
                    currents, {REFERENCE: itune_reference, TOP: itune_top}, seconds, tree)
    for path in (corner.path("budget.rst"), DOC):
        with open(path, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(run)
