"""Whole-circuit calibration on transistors with the FSM in d_cosim, then rejection, power and .ac at the kept code."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from hopin import measure
from hopin.bench import ROOT, BenchError, Corner, emit, main
from hopin.response import BURST_AT, OUTPUT_LOAD, ac_figures, burst_gain_db, columns, interferer

PERIOD = 25e-9
ENABLE_AT = 0.2e-6
HOLD_OFF = 256
CYCLE_LIMIT = 300


def compile_fsm(corner):
    image = corner.path("hopin_fsm.vvp")
    source = os.path.join(ROOT, "rtl", "hopin_fsm.sv")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, source],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError("iverilog failed: " + result.stderr.strip())
    return image


def calibration_deck(corner, ftone, image):
    vdd = corner.vdd
    cal_at = ENABLE_AT + (HOLD_OFF + 8) * PERIOD
    stop = cal_at + (CYCLE_LIMIT + 4) * PERIOD
    return f"""hopin calibration
{corner.includes()}
* ngspice folds the case of model strings, so the image is named relative to
* the run folder: an absolute path with a capital letter is never found.
.model hopin_fsm_model d_cosim simulation="ivlng" sim_args=["{os.path.basename(image)}"]

vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* digital pins through 50 ohm
ven enable_source 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 0.5e-9} {vdd})
rven enable_source enable 50
vcal cal_source 0 pwl(0 0 {cal_at} 0 {cal_at + 0.5e-9} {vdd})
rvcal cal_source cal_start 50
vq0 q0 0 {vdd}
vq1 q1 0 0

* clock
* The clock pin feeds only the FSM's receiver, which times it at mid supply,
* so its shape reaches no analog block. A pulse source puts four breakpoints
* in every period, each restarting the step from a few ps, and rounded
* edges still cost 60% more CPU in the search than a sine, so the bench drives
* a full-swing sine.
vclk clk_source 0 sin({vdd / 2} {vdd / 2} {1 / PERIOD})
rvclk clk_source clk 50

* tone, 400 mVpp differential from 50 ohm per side
vtonep tone_source_p 0 sin(0 0.1 {ftone})
vtonen tone_source_n 0 sin(0 -0.1 {ftone})
rtonep tone_source_p tone_p 50
rtonen tone_source_n tone_n 50

* quiet signal input
rsigp in_p 0 50
rsign in_n 0 50

xdut in_p in_n tone_p tone_n out_p out_n clk enable cal_start q0 q1 cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vss hopin

{OUTPUT_LOAD}

.control
set num_threads=1
save clk cal_start cal_done code0 code1 code2 code3 code4 code5 code6 code7 xdut.half
* the flip-flop decides on edges tens of ps apart, which the default
* truncation error control steps over
option reltol=1e-3 trtol=1 klu
stop when v(cal_done) > {vdd / 2}
tran 1n {stop} 0 1n
wrdata {corner.path('events.txt')} v(clk) v(cal_start) v(cal_done)
wrdata {corner.path('code.txt')} v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.half)
.endc
.end
"""


def run():
    corner = Corner()
    ftone = corner.parameter("ftone", 20e6)
    image = compile_fsm(corner)
    corner.run("calibrate", calibration_deck(corner, ftone, image))

    t, (clk, cal_start, cal_done) = columns(measure.read_table(corner.path("events.txt"), 6), 3)
    half_vdd = corner.vdd / 2
    starts = measure.rising_edges(t, cal_start, half_vdd)
    dones = measure.rising_edges(t, cal_done, half_vdd)
    if not starts:
        raise BenchError("cal_start never rose")
    if not dones or dones[-1] < starts[0]:
        raise BenchError("cal_done never rose after cal_start")
    cycles = measure.cycles_between(measure.rising_edges(t, clk, half_vdd), starts[0], dones[-1])
    emit("cal_cycles", cycles)

    tc, bits = columns(measure.read_table(corner.path("code.txt"), 18), 9)
    final = [bit[-1] for bit in bits]
    code = measure.word(final[:8], half_vdd)
    half = measure.word(final[8:], half_vdd)
    emit("code", code)
    emit("half_step", half)

    tt, vin, vout, supply = interferer(corner, "rejection", code, half, ftone)
    gain_at_tone = burst_gain_db(tt, vin, vout, ftone)

    idle = (tt > 0.5 * BURST_AT) & (tt <= BURST_AT)
    if idle.sum() < 10:
        raise BenchError("too few idle samples for the power figure")
    # mean current over the idle window, weighted by the uneven steps
    current = -np.trapezoid(supply[idle], tt[idle]) / (tt[idle][-1] - tt[idle][0])
    emit("power_mw", current * corner.vdd * 1e3)

    figures = ac_figures(corner, "calibrate_ac", code, half, ftone)
    emit("notch_error_pct", figures["notch_error_pct"])
    emit("depth_db", figures["depth_db"])
    emit("rejection_db", figures["gain_5mhz_db"] - gain_at_tone)


if __name__ == "__main__":
    main(run)
