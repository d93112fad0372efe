"""The analog part at a fixed code: phase search, .ac, .noise, distortion and interferer decks."""

import math
import os
import re

import numpy as np

from hopin import measure
from hopin.bench import ROOT, BenchError

LOWER_PASSBAND = 5e6
UPPER_PASSBAND = 60e6
BAND_STEPS = 128

# interferer burst after the idle settling
BURST_AT = 1e-6
BURST = 1e-6

# narrow notch sweeps, 0.005% a point
NARROW_SPAN = 0.02
NARROW_POINTS = 801


# the load that the specification puts on each output pin
OUTPUT_LOAD = """rloadp out_p 0 10k
cloadp out_p 0 2p
rloadn out_n 0 10k
cloadn out_n 0 2p"""


def levels(value, count, vdd):
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(count)]


def negated(stimulus):
    """The n-side source of a differential stimulus: ac phase turned by 180 degrees, sine negated."""
    words = stimulus.replace("(", " ( ").replace(")", " ) ").split()
    result = []
    index = 0
    while index < len(words):
        word = words[index]
        if word == "ac":
            if index + 1 >= len(words) or (index + 2 < len(words) and words[index + 2] not in ("sin", "(")):
                raise BenchError(f"stimulus {stimulus!r}: ac needs a magnitude and no phase")
            result += ["ac", words[index + 1], "180"]
            index += 2
            continue
        if word == "sin":
            if words[index + 1:index + 2] != ["("] or len(words) < index + 5:
                raise BenchError(f"stimulus {stimulus!r}: sin needs an offset and an amplitude")
            amplitude = float(words[index + 3])
            result += ["sin(" + words[index + 2], repr(-amplitude)]
            index += 4
            continue
        result.append(word)
        index += 1
    return " ".join(result).replace(" )", ")")


def analog_deck(corner, code, half, control, analyses, stimulus="dc 0 ac 0.5", q=1, includes=None, supplies="",
                tones=None):
    """hopin_analog with its controls held by DC levels and the signal pins driven from 50 ohm.

    includes replaces the usual netlist lines, supplies adds lines after the supply source, and tones
    replaces the 50 ohm terminations of the tone pins.
    """
    vdd = corner.vdd
    bits = levels(code, 8, vdd)
    sources = "\n".join(f"vc{bit} c{bit} 0 {level}" for bit, level in enumerate(bits))
    negative = negated(stimulus)
    q0, q1 = levels(q, 2, vdd)
    if includes is None:
        includes = corner.includes(["biquad", "hopin_analog"])
    if tones is None:
        tones = "rtonep tone_p 0 50\nrtonen tone_n 0 50"
    return f"""hopin analog at a fixed code
{includes}
vdd vdd 0 {vdd}
{supplies}
vss vss 0 0
ven enable 0 {vdd}
{sources}
vhalf half 0 {vdd if half else 0}
vtone tone_sel 0 0
vswap swap 0 0
vlim lim_en 0 0
vq0 q0 0 {q0}
vq1 q1 0 {q1}
vinp source_p 0 {stimulus}
vinn source_n 0 {negative}
rinp source_p in_p 50
rinn source_n in_n 50
{tones}
xdut in_p in_n tone_p tone_n out_p out_n enable c0 c1 c2 c3 c4 c5 c6 c7 half tone_sel swap lim_en
+ q0 q1 pd vdd vss hopin_analog
{OUTPUT_LOAD}
.control
set num_threads=1
{control}
{analyses}
.endc
.end
"""


def point_analyses(corner, name, frequencies):
    analyses = []
    for index, frequency in enumerate(frequencies):
        analyses.append(f"ac lin 1 {frequency} {frequency}")
        analyses.append(f"let gain = v(out_p,out_n)/v(in_p,in_n)")
        analyses.append(f"wrdata {corner.path(f'{name}_{index}.txt')} real(gain) imag(gain)")
    return "\n".join(analyses)


def read_points(corner, name, count):
    gains = []
    for index in range(count):
        row = measure.read_table(corner.path(f"{name}_{index}.txt"), 4)
        gains.append(complex(row[0, 1], row[0, 3]))
    return gains


def ac_points(corner, name, code, half, frequencies):
    """Complex chip gain (out over in, differential) at each frequency, one .ac point each."""
    corner.run(name, analog_deck(corner, code, half, "save in_p in_n out_p out_n",
                                 point_analyses(corner, name, frequencies)))
    return read_points(corner, name, len(frequencies))


def ac_figures(corner, name, code, half, ftone):
    """Notch frequency, depth at the tone and passband gains at the kept code."""
    low, high = 0.4 * ftone, 2.5 * ftone
    analyses = f"""ac lin 8001 {low} {high}
let gain = mag(v(out_p,out_n)/v(in_p,in_n))
wrdata {corner.path(name + '_sweep.txt')} gain"""
    corner.run(name + "_sweep", analog_deck(corner, code, half, "save in_p in_n out_p out_n", analyses))
    sweep = measure.read_table(corner.path(name + "_sweep.txt"), 2)
    f_notch, _ = measure.notch(sweep[:, 0], sweep[:, 1])
    tone, lower, upper = ac_points(corner, name, code, half, [ftone, LOWER_PASSBAND, UPPER_PASSBAND])
    gain_db = {key: 20 * math.log10(abs(value)) for key, value in
               (("tone", tone), ("lower", lower), ("upper", upper))}
    return {
        "notch_frequency_hz": f_notch,
        "notch_error_pct": abs(f_notch / ftone - 1) * 100,
        "depth_db": gain_db["lower"] - gain_db["tone"],
        "gain_5mhz_db": gain_db["lower"],
        "gain_60mhz_db": gain_db["upper"],
    }


def narrow_figures(corner, name, step, ftone, span=NARROW_SPAN, points=NARROW_POINTS):
    """Notch of kept value step from a sweep of the tone +-span, and the gains at the tone and 5 MHz, in one run."""
    analyses = f"""ac lin {points} {ftone * (1 - span)} {ftone * (1 + span)}
let gain = mag(v(out_p,out_n)/v(in_p,in_n))
wrdata {corner.path(name + '_sweep.txt')} gain
{point_analyses(corner, name, [ftone, LOWER_PASSBAND])}"""
    corner.run(name, analog_deck(corner, step >> 1, step & 1, "save in_p in_n out_p out_n", analyses))
    sweep = measure.read_table(corner.path(name + "_sweep.txt"), 2)
    try:
        f_notch, _ = measure.notch(sweep[:, 0], sweep[:, 1])
    except measure.MeasureError as error:
        raise BenchError(f"{name}: no notch within {span:.1%} of the tone ({error})")
    tone, lower = (20 * math.log10(abs(gain)) for gain in read_points(corner, name, 2))
    return {
        "notch_frequency_hz": f_notch,
        "notch_offset_pct": (f_notch / ftone - 1) * 100,
        "depth_db": lower - tone,
        "gain_5mhz_db": lower,
    }


def bracket(notch, start, ftone):
    """Adjacent kept values k, k + 1 of one band with notch(k) <= ftone < notch(k + 1).

    The walk starts at start and moves one kept value at a time towards the
    tone, so notch is called once for each value it passes.
    """
    band = start // BAND_STEPS
    first, last = band * BAND_STEPS, (band + 1) * BAND_STEPS - 1
    step = start
    if notch(step) <= ftone:
        while step < last:
            if notch(step + 1) > ftone:
                return step, step + 1
            step += 1
        raise BenchError(f"the notch stays below the tone up to the top of band {band}")
    while step > first:
        if notch(step - 1) <= ftone:
            return step - 1, step
        step -= 1
    raise BenchError(f"the notch stays above the tone down to the bottom of band {band}")


def bp_phase(corner, name, step, ftone):
    """Phase of bp against vi at the tone, in radians, at kept value step (code and half step)."""
    analyses = f"""ac lin 1 {ftone} {ftone}
let ratio = v(xdut.bpp,xdut.bpn)/v(xdut.vip,xdut.vin)
wrdata {corner.path(name + '.txt')} real(ratio) imag(ratio)"""
    corner.run(name, analog_deck(corner, step >> 1, step & 1, "save xdut.bpp xdut.bpn xdut.vip xdut.vin",
                                 analyses))
    row = measure.read_table(corner.path(name + ".txt"), 4)
    return math.atan2(row[0, 3], row[0, 1])


def band_trial(path=os.path.join(ROOT, "rtl", "hopin_fsm.sv")):
    """DAC code at which the FSM decides the band, read from the RTL."""
    with open(path) as handle:
        match = re.search(r"BAND_TRIAL\s*=\s*6'd(\d+)\s*;", handle.read())
    if not match:
        raise BenchError(f"{path} sets no BAND_TRIAL")
    return int(match.group(1))


def phase_search(corner, ftone):
    """Kept value whose bp phase at the tone is nearest zero, chosen as the FSM chooses.

    The band comes first, MSB first at the FSM's trial code, then a bisection
    inside it. The phase rises with the kept value (a higher w0 leaves the
    tone below the resonance), so each step keeps the last value with a
    negative phase. A kept value is the band times 128 plus twice the DAC
    code plus the half step.
    """
    phases = {}

    def phase(step):
        if step not in phases:
            phases[step] = bp_phase(corner, f"search_{step}", step, ftone)
        return phases[step]

    band = 0
    trial = 2 * band_trial()
    for bit in (1, 0):
        if phase((band | 1 << bit) * BAND_STEPS + trial) < 0:
            band |= 1 << bit

    low, high = band * BAND_STEPS, (band + 1) * BAND_STEPS - 1
    if phase(low) >= 0:
        return low, phases
    if phase(high) < 0:
        return high, phases
    while high - low > 1:
        middle = (low + high) // 2
        if phase(middle) < 0:
            low = middle
        else:
            high = middle
    best = low if abs(phase(low)) <= abs(phase(high)) else high
    return best, phases


def output_noise(corner, name, code, half):
    """Integrated differential output noise from 1 to 60 MHz, in V rms."""
    analyses = f"""noise v(out_p,out_n) vinp dec 40 1e6 60e6
setplot noise2
let total = onoise_total
echo "integrated_noise = $&total"
"""
    text = corner.run(name, analog_deck(corner, code, half, "", analyses))
    for line in text.splitlines():
        if line.startswith("integrated_noise ="):
            value = float(line.split("=")[1])
            if not math.isfinite(value) or value <= 0:
                raise BenchError("the noise integral is not a positive number")
            return value
    raise BenchError("the noise run printed no integral")


def distortion(corner, name, code, half, frequency=LOWER_PASSBAND, periods=4):
    """HD3 of the differential output for 200 mVpp differential at the signal pins."""
    settle = 1e-6
    stop = settle + periods / frequency
    analyses = f"""tran 0.1n {stop} 0 0.2n
wrdata {corner.path(name + '.txt')} v(out_p,out_n)"""
    stimulus = f"dc 0 ac 0.5 sin(0 0.05 {frequency})"
    corner.run(name, analog_deck(corner, code, half, "save out_p out_n\noption reltol=1e-4", analyses,
                                 stimulus=stimulus))
    table = measure.read_table(corner.path(name + ".txt"), 2)
    return measure.hd3_dbc(table[:, 0], table[:, 1], frequency, periods, end=stop)


def columns(table, count):
    """wrdata repeats the time column before every vector."""
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def rejection_deck(corner, name, code, half, ftone):
    """Settled idle, then a 200 mVpp differential burst at the tone into the signal pins."""
    stop = BURST_AT + BURST
    analyses = f"""option reltol=1e-3 klu
tran 0.5n {stop} 0 0.5n
wrdata {corner.path(name + '.txt')} v(in_p,in_n) v(out_p,out_n) vdd#branch"""
    stimulus = f"dc 0 sin(0 0.05 {ftone} {BURST_AT})"
    return analog_deck(corner, code, half, "save in_p in_n out_p out_n vdd#branch", analyses,
                       stimulus=stimulus)


def interferer(corner, name, code, half, ftone):
    """Time, differential input and output, and supply current of the interferer run."""
    corner.run(name, rejection_deck(corner, name, code, half, ftone))
    t, (vin, vout, supply) = columns(measure.read_table(corner.path(name + ".txt"), 6), 3)
    return t, vin, vout, supply


def burst_gain_db(t, vin, vout, ftone):
    """Gain at the tone over the second half of the burst."""
    stop = BURST_AT + BURST
    periods = round(0.5 * BURST * ftone)
    return measure.amplitude_ratio_db(t, vin, vout, ftone, periods, end=stop)
