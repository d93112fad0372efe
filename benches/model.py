"""Real-number model of HOPIN: parameters from block runs at the corner, calibrations, and the transistors' notch at the model's code."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from hopin import measure
from hopin.bench import ROOT, BenchError, Corner, emit, main
from hopin.response import analog_deck, levels
from hopin.tune import HOLD

TONES = (16e6, 20e6, 24e6)
STEPS = 128
BANDS = 4
ANCHOR = 0
TOP = 127
W0_UNITS = 5
TONE_PEAK = 0.1
LIMITER_TONE = 20e6
SWAP_AT = 0.8e-6
LIMITER_STOP = 1.6e-6
SETTLE = 0.5e-6
SWAP_SETTLE = 0.4e-6
CUBIC_SPAN = 0.15
DELTA = 2e-3
TUNE_POINTS = 25
IM3_TONE = 20e6
# the package of parameters first, as the Makefile orders them
MODEL_SOURCES = [os.path.join(ROOT, "model", f"hopin_{name}.sv")
                 for name in ("params", "input", "biquad", "limiter", "phase_detector", "model")]
RUN_TOP = os.path.join(ROOT, "model", "hopin_run.sv")
FSM = os.path.join(ROOT, "rtl", "hopin_fsm.sv")


BIAS_OUTPUTS = ("ib_dac", "ib_core", "ib_cmfb", "ib_buf", "ib_tap", "ib_lima", "ib_limb")


def bias_cell(used, vcm="vcm", enable="en", enable_b="enb"):
    """The bias cell, each output that the deck leaves unused held by a diode as its load would."""
    lines = [f"xbiascell {enable} {enable_b} {vcm} {' '.join(BIAS_OUTPUTS)} vdd vss bias", HOLD]
    lines += [f"xhold_{name} {name} vdd tune_hold" for name in BIAS_OUTPUTS if name not in used]
    return "\n".join(lines)


def dac_deck(corner):
    """The tune line against the kept value: bias cell, DAC and the core's tune diode."""
    vdd = corner.vdd
    bits = []
    for bit in range(6):
        bits.append(f"bc{bit} c{bit} 0 v = {vdd}*(floor((v(code)+0.25)/{2 ** bit}) - 2*floor((v(code)+0.25)/{2 ** (bit + 1)}))")
        bits.append(f"bn{bit} c{bit}b 0 v = {vdd} - v(c{bit})")
    bits = "\n".join(bits)
    return f"""model block runs: tune line against the code
{corner.includes([])}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
{bias_cell(("ib_dac", "ib_core", "ib_cmfb"))}

* code and half step from ideal sources, as in the dac bench
vcode code 0 0
vhalf half 0 0
{bits}
bh h 0 v = {vdd}*v(half)
bhb hb 0 v = {vdd}*(1 - v(half))
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune vdd vss dac
xbias itune ib_core ib_cmfb vcm pcas ncas nload spcas sncas snload vdd vss core_bias

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-15
save itune
dc vcode 0 63 1
wrdata {corner.path('itune_0.txt')} v(itune)
destroy all
alter vhalf dc = 1
dc vcode 0 63 1
wrdata {corner.path('itune_1.txt')} v(itune)
.endc
.end
"""


def cells_deck(corner, low, high, middle):
    """gm of a q unit and of gm3's five w0 units over the tune line, and the cubic terms with the summer.

    The tune line is forced, since the cells see the DAC only through it. Stepping the codes with
    the cells in place cost twice the time and a gmin search at every code.
    """
    vdd = corner.vdd
    step = (high - low) / (TUNE_POINTS - 1)
    return f"""model block runs: transconductors
{corner.includes([])}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.5
ven en 0 {vdd}
venb enb 0 0
{bias_cell(("ib_core", "ib_cmfb"), vcm="vcm_bias")}
vtune itune 0 {middle}
xbias itune ib_core ib_cmfb vcm pcas ncas nload spcas sncas snload vdd vss core_bias

* one input drives every cell
vin inp vcm 0
ein inn vcm inp vcm -1

* q unit, as gm1 and gm2
xq inp inn qp qn itune pcas ncas nload qcm en enb vdd vss gm_tuned
xqcm qp qn vcm qcm itune ncas vdd vss cmfb
vmq qp qmid 0
rlq qmid qn 10

* gm3 with its own common-mode loop, five w0 units
xw inp inn wp wn itune pcas ncas nload wcm en enb vdd vss gm_tuned units={W0_UNITS} deg=2
xwcm wp wn vcm wcm itune ncas vdd vss cmfb
vmw wp wmid 0
rlw wmid wn 10

* gmf with its common-mode loop
xs inp inn sp sn ib_core spcas sncas snload scm vdd vss gm_sum units=13
xscm sp sn vcm scm ib_cmfb sncas vdd vss cmfb units=3 wsense=3
vms sp smid 0
rls smid sn 10

.control
set num_threads=1
option reltol=1e-5 vntol=1e-9 abstol=1e-15
save i(vmq) i(vmw) i(vms)
* differential input of -{DELTA} and then +{DELTA}
dc vtune {low} {high} {step} vin -{DELTA / 2} {DELTA / 2} {DELTA}
wrdata {corner.path('gm.txt')} i(vmq) i(vmw)
destroy all
dc vin -{CUBIC_SPAN / 2} {CUBIC_SPAN / 2} 0.005
wrdata {corner.path('cubic.txt')} i(vmq) i(vmw) i(vms)
.endc
.end
"""


def limiter_deck(corner, amplitude):
    """Tap, swap, both limiters and the flip-flop with vi and bp in phase, swap = 0 then 1."""
    vdd = corner.vdd
    period = 1 / LIMITER_TONE
    return f"""model block runs: limiter paths
{corner.includes([])}
vdd vdd 0 {vdd}
vss vss 0 0
vbiasen bias_en 0 {vdd}
vbiasenb bias_enb 0 0
{bias_cell(("ib_tap", "ib_lima", "ib_limb"), enable="bias_en", enable_b="bias_enb")}

* controls through kit inverters, swap at {SWAP_AT}
vswin sw_in 0 pwl(0 0 {SWAP_AT} 0 {SWAP_AT + 0.2e-9} {vdd})
vlimin lim_in 0 {vdd}
xisw sw_in vss vss vdd vdd swb sky130_fd_sc_hd__inv_1
xisw2 swb vss vss vdd vdd sw sky130_fd_sc_hd__inv_1
xilim lim_in vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xilim2 enb vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* vi and bp in phase, each starting at a zero crossing so that the coupling steps match
bvip vip_src 0 v = v(vcm) + (time > 10n ? {amplitude / 2} * sin(2 * pi * {LIMITER_TONE} * (time - 10n)) : 0)
bvin vin_src 0 v = v(vcm) - (time > 10n ? {amplitude / 2} * sin(2 * pi * {LIMITER_TONE} * (time - 10n)) : 0)
bbpp bpp_src 0 v = v(vcm) + (time > 10n ? {amplitude / 2} * sin(2 * pi * {LIMITER_TONE} * (time - 10n)) : 0)
bbpn bpn_src 0 v = v(vcm) - (time > 10n ? {amplitude / 2} * sin(2 * pi * {LIMITER_TONE} * (time - 10n)) : 0)
rvip vip_src vip 1k
rvin vin_src vin 1k
rbpp bpp_src bpp 1k
rbpn bpn_src bpn 1k
cvip vip 0 0.5p
cvin vin 0 0.5p
cbpp bpp 0 0.5p
cbpn bpn 0 0.5p

xtap vip vin bpp bpn tvip tvin tbpp tbpn ib_tap vdd vss tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn sw swb vdd vss swap
xlima lap lan outa en enb ib_lima vdd vss limiter
xlimb lbp lbn outb en enb ib_limb vdd vss limiter
xpd outa outb q vdd vss pd

.control
set num_threads=1
save vip vin bpp bpn outa outb
tran 0.05n {LIMITER_STOP} 0 {period / 400}
wrdata {corner.path('limiter.txt')} v(vip,vin) v(bpp,bpn) v(outa) v(outb)
.endc
.end
"""


def anchor_analyses(corner, vdd):
    """Notch of each band at the anchor value and of band 0 at the top value, then the tone's level at vi."""
    lines = ["option reltol=1e-5 vntol=1e-9 abstol=1e-15"]
    for name, band, kept in [(f"anchor_{band}", band, ANCHOR) for band in range(BANDS)] + [("anchor_top", 0, TOP)]:
        for bit, level in enumerate(levels(kept // 2 + 64 * band, 8, vdd)):
            lines.append(f"alter vc{bit} dc = {level}")
        lines.append(f"alter vhalf dc = {vdd if kept & 1 else 0}")
        lines.append("ac dec 1000 5e6 60e6")
        lines.append(f"wrdata {corner.path(name + '.txt')} mag(v(out_p,out_n)/v(in_p,in_n))")
        lines.append("destroy all")
    lines += [
        f"alter vtone dc = {vdd}",
        "alter vinp acmag = 0",
        "alter vinn acmag = 0",
        "alter vtonesp acmag = 1",
        f"ac lin 1 {LIMITER_TONE} {LIMITER_TONE}",
        f"wrdata {corner.path('tone_level.txt')} mag(v(xdut.vip,xdut.vin)/v(tone_source_p,tone_source_n))",
    ]
    return "\n".join(lines)


def tone_sources(vdd):
    """The tone pins through 50 ohm from a differential source that carries ac only when asked."""
    return """vtonesp tone_source_p 0 dc 0 ac 0
etonesn tone_source_n 0 tone_source_p 0 -1
rtonesp tone_source_p tone_p 50
rtonesn tone_source_n tone_n 50"""


def check_analyses(corner, kept):
    """A fine sweep around the model's notch at each model code."""
    lines = ["option reltol=1e-5 vntol=1e-9 abstol=1e-15"]
    vdd = corner.vdd
    for index, (code, half, f_model) in enumerate(kept):
        for bit, level in enumerate(levels(code, 8, vdd)):
            lines.append(f"alter vc{bit} dc = {level}")
        lines.append(f"alter vhalf dc = {vdd if half else 0}")
        lines.append(f"ac lin 2401 {0.92 * f_model} {1.08 * f_model}")
        lines.append(f"wrdata {corner.path(f'check_{index}.txt')} mag(v(out_p,out_n)/v(in_p,in_n))")
        lines.append("destroy all")
    return "\n".join(lines)


def interpolated(x, y, points):
    """Cubic through the four samples nearest each point."""
    values = []
    for point in points:
        nearest = np.sort(np.argsort(np.abs(x - point))[:4])
        values.append(np.polyval(np.polyfit(x[nearest] - point, y[nearest], 3), 0.0))
    return np.array(values)


def transconductors(corner):
    corner.run("dac", dac_deck(corner))
    tune = []
    for half in (0, 1):
        table = measure.read_table(corner.path(f"itune_{half}.txt"), 2)
        if table.shape[0] != 64 or np.any(table[:, 0] != np.arange(64)):
            raise BenchError(f"itune_{half}.txt: not one row for each of the 64 codes")
        tune.append(table[:, 1])
    # kept values in order: code 0, code 0 and the half step, code 1, ...
    tune = np.stack(tune, axis=1).reshape(-1)
    margin = 0.05 * (tune.max() - tune.min())
    low, high = tune.min() - margin, tune.max() + margin
    corner.run("cells", cells_deck(corner, low, high, tune[STEPS // 2]))

    # the nested sweep writes the tune line at the lower input, then again at the upper one
    table = measure.read_table(corner.path("gm.txt"), 4)
    grid = np.linspace(low, high, TUNE_POINTS)
    if table.shape[0] != 2 * TUNE_POINTS or np.max(np.abs(table[:, 0] - np.tile(grid, 2))) > 1e-6:
        raise BenchError(f"gm.txt: not two rows for each of the {TUNE_POINTS} tune levels")
    tables = {}
    for name, column, units in (("gm_q", 1, 1), ("gm_w0", 3, W0_UNITS)):
        gm = np.abs(table[TUNE_POINTS:, column] - table[:TUNE_POINTS, column]) / DELTA / units
        if np.any(gm <= 0):
            raise BenchError(f"gm.txt: {name} is zero at a tune level")
        tables[name] = list(interpolated(grid, gm, tune))

    # wrdata repeats the swept source, half the differential input, before each current
    cubic = measure.read_table(corner.path("cubic.txt"), 6)
    terms = {}
    for column, name in ((1, "cubic_q"), (3, "cubic_w0"), (5, "cubic_sum")):
        _, terms[name] = measure.odd_polynomial(2 * cubic[:, column - 1], cubic[:, column])
    return tables, terms


def limiter_paths(corner, amplitude):
    corner.run("limiter", limiter_deck(corner, amplitude))
    table = measure.read_table(corner.path("limiter.txt"), 8)
    t, vi, bp, out_a, out_b = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    half_vdd = corner.vdd / 2
    paths, gains = {}, []
    for state, start, stop in ((0, SETTLE, SWAP_AT), (1, SWAP_AT + SWAP_SETTLE, LIMITER_STOP)):
        window = (t >= start) & (t <= stop)
        # limiter A feeds the flip-flop's D input; swap = 1 gives A the bp path
        vi_out, bp_out = (out_a, out_b) if state == 0 else (out_b, out_a)
        for source, name, out in ((vi, "vi", vi_out), (bp, "bp", bp_out)):
            delay, offset = measure.path_timing(t[window], source[window], out[window], half_vdd,
                                                amplitude, LIMITER_TONE)
            paths[(name, state)] = (delay, offset)
            gains.append(measure.edge_gain(t[window], out[window], half_vdd,
                                           2 * math.pi * LIMITER_TONE * amplitude))
    return paths, min(gains)


def anchors(corner):
    vdd = corner.vdd
    deck = analog_deck(corner, 0, 0, "save in_p in_n out_p out_n xdut.vip xdut.vin tone_source_p tone_source_n",
                       anchor_analyses(corner, vdd), tones=tone_sources(vdd))
    corner.run("anchors", deck)
    notches, alphas = [], []
    for band in range(BANDS):
        sweep = measure.read_table(corner.path(f"anchor_{band}.txt"), 2)
        f_notch, notch_db = measure.notch(sweep[:, 0], sweep[:, 1])
        passband = float(np.interp(5e6, sweep[:, 0], sweep[:, 1]))
        notches.append(f_notch)
        # at the notch |H| = alpha times the passband gain
        alphas.append(10 ** (notch_db / 20) / passband)
    sweep = measure.read_table(corner.path("anchor_top.txt"), 2)
    top, _ = measure.notch(sweep[:, 0], sweep[:, 1])
    level = measure.read_table(corner.path("tone_level.txt"), 2)
    return notches, top, alphas, 2 * TONE_PEAK * float(level[0, 1])


def write_parameters(path, corner, notches, tables, terms, alphas, amplitude, paths, gain, exponent):
    rows = [
        "# HOPIN model parameters, written by benches/model.py from block runs at corner " + corner.name,
        "w0_anchor_hz " + " ".join(f"{value:.9e}" for value in notches),
        f"anchor {ANCHOR}",
        "gm_w0 " + " ".join(f"{value:.9e}" for value in tables["gm_w0"]),
        "gm_q " + " ".join(f"{value:.9e}" for value in tables["gm_q"]),
        f"cubic_w0 {terms['cubic_w0']:.9e}",
        f"cubic_q {terms['cubic_q']:.9e}",
        f"cubic_sum {terms['cubic_sum']:.9e}",
        "alpha " + " ".join(f"{value:.9e}" for value in alphas),
        f"tone_vi_v {amplitude:.9e}",
    ]
    for key, source, item in (("lim_delay_vi_s", "vi", 0), ("lim_delay_bp_s", "bp", 0),
                              ("lim_offset_vi_v", "vi", 1), ("lim_offset_bp_v", "bp", 1)):
        rows.append(key + " " + " ".join(f"{paths[(source, state)][item]:.9e}" for state in (0, 1)))
    rows.append(f"lim_gain {gain:.9e}")
    rows.append(f"w0_exponent {exponent:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def compile_model(corner):
    image = corner.path("model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + MODEL_SOURCES + [FSM, RUN_TOP],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError("iverilog failed on the model: " + result.stderr.strip()[:400])
    return image


def run_model(corner, image, arguments, name):
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True,
                            cwd=corner.folder)
    with open(corner.path(name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run {name} failed (exit {result.returncode})")
    figures = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, flags=re.MULTILINE):
        figures[key] = float(value)
    return figures


def figure(figures, key, run):
    if key not in figures or not math.isfinite(figures[key]):
        raise BenchError(f"the model run {run} printed no {key}")
    return figures[key]


def run():
    corner = Corner()
    tables, terms = transconductors(corner)
    notches, top, alphas, amplitude = anchors(corner)
    # w0 follows a power of gm a little under one, from the two ends of band 0
    exponent = math.log(top / notches[0]) / math.log(tables["gm_w0"][TOP] / tables["gm_w0"][ANCHOR])
    emit("w0_exponent", exponent)
    paths, gain = limiter_paths(corner, amplitude)
    parameters = corner.path("parameters.txt")
    write_parameters(parameters, corner, notches, tables, terms, alphas, amplitude, paths, gain, exponent)

    image = compile_model(corner)
    kept = []
    for tone in TONES:
        name = f"model_{tone / 1e6:.0f}mhz"
        figures = run_model(corner, image, [f"+params={parameters}", f"+ftone={tone:.6e}"], name)
        code = int(figure(figures, "code", name))
        half = int(figure(figures, "half", name))
        f_model = figure(figures, "notch_hz", name)
        kept.append((code, half, f_model))
        emit(f"model_code_{tone / 1e6:.0f}mhz", 2 * code + half)
        emit(f"model_cycles_{tone / 1e6:.0f}mhz", figure(figures, "cal_cycles", name))

    deck = analog_deck(corner, 0, 0, "save in_p in_n out_p out_n", check_analyses(corner, kept))
    corner.run("check", deck)
    errors = []
    for index, (tone, (code, half, f_model)) in enumerate(zip(TONES, kept)):
        sweep = measure.read_table(corner.path(f"check_{index}.txt"), 2)
        f_notch, _ = measure.notch(sweep[:, 0], sweep[:, 1])
        error = abs(f_model / f_notch - 1) * 100
        errors.append(error)
        emit(f"agreement_{tone / 1e6:.0f}mhz_pct", error)
        emit(f"transistor_error_{tone / 1e6:.0f}mhz_pct", abs(f_notch / tone - 1) * 100)
    emit("notch_agreement_pct", max(errors))

    code, half, _ = kept[TONES.index(IM3_TONE)]
    figures = run_model(corner, image, [f"+params={parameters}", "+im3", f"+code={code}", f"+half={half}"], "im3")
    emit("im3_dbc", figure(figures, "im3_dbc", "im3"))


if __name__ == "__main__":
    main(run)
