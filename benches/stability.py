"""Loop gain of every common-mode and replica loop of the biquad, by Middlebrook's double injection."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin import measure
from hopin.loop import loop_gain, margin
from hopin.bench import ROOT, BenchError, Corner, emit, main
from hopin.tune import HOLD, band_pins, tune_bias

# the ends of the tuning range: least capacitance at the top current, most at the bottom
SETTINGS = {"top": (3, 63, 1), "bottom": (0, 0, 0)}


def codes(corner):
    return tuple(SETTINGS)

# loop name, the cell that holds the loop, the net to break, the instances that drive it
LOOPS = (
    ("cmfb_bp", "biquad", "cmbp", ("xcmfbbp",)),
    ("cmfb_lp", "biquad", "cmlp", ("xcmfblp",)),
    ("cmfb_sum", "biquad", "cmsum", ("xcmfbsum",)),
    ("replica", "core_bias", "nload", ("xrepcas", "xrepncas")),
    ("sum_replica", "core_bias", "snload", ("xsrepcas", "xsrepncas")),
)

SWEEP = "ac dec 20 100 10g"


class Cell:
    """A subcircuit read from cells/, with its device lines split into tokens."""

    def __init__(self, name):
        self.name = name
        path = os.path.join(ROOT, "cells", name + ".spice")
        with open(path) as handle:
            text = handle.read()
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        header = [line for line in lines if line.lower().startswith(".subckt")]
        if len(header) != 1 or header[0].split()[1] != name:
            raise BenchError(f"{path} does not hold exactly one subcircuit {name}")
        self.ports = header[0].split()[2:]
        self.ports = [port for port in self.ports if "=" not in port]
        self.devices = [line.split() for line in lines if not line.startswith(".")]

    def nodes(self, tokens):
        """Slice of the node tokens of a device line."""
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        if tokens[0][0].lower() == "x":
            return slice(1, plain[-1])
        return slice(1, 3)

    def instance(self, name):
        found = [tokens for tokens in self.devices if tokens[0].lower() == name]
        if len(found) != 1:
            raise BenchError(f"{self.name}: instance {name} not found once")
        return found[0]

    def break_net(self, net, drivers):
        """Move the driving pins of net onto net_drive and bring both sides out as ports."""
        for driver in drivers:
            tokens = self.instance(driver)
            span = self.nodes(tokens)
            pins = tokens[span]
            if net not in pins:
                raise BenchError(f"{self.name}: {driver} does not drive {net}")
            tokens[span] = [net + "_drive" if pin == net else pin for pin in pins]
        for port in (net, net + "_drive"):
            if port not in self.ports:
                self.ports.append(port)

    def text(self, name):
        lines = [f".subckt {name} {' '.join(self.ports)}"]
        lines += [" ".join(tokens) for tokens in self.devices]
        lines.append(f".ends {name}")
        return "\n".join(lines)


def probed_biquad(loop):
    """biquad_probed, the biquad with one loop broken; its last two ports are the load and drive sides."""
    _, owner, net, drivers = loop
    biquad = Cell("biquad")
    if owner == "biquad":
        biquad.break_net(net, drivers)
        return biquad.text("biquad_probed")
    child = Cell(owner)
    child.break_net(net, drivers)
    uses = [tokens for tokens in biquad.devices
            if tokens[0][0].lower() == "x" and tokens[biquad.nodes(tokens).stop] == owner]
    if len(uses) != 1:
        raise BenchError(f"biquad: {owner} is not used exactly once")
    tokens = uses[0]
    span = biquad.nodes(tokens)
    pins = tokens[span]
    outer = dict(zip(child.ports, pins))[net]
    tokens[span] = pins + [outer + "_drive"]
    tokens[span.stop + 1] = owner + "_probed"
    for port in (outer, outer + "_drive"):
        if port not in biquad.ports:
            biquad.ports.append(port)
    return child.text(owner + "_probed") + "\n\n" + biquad.text("biquad_probed")


def instance_block(corner, tag, setting, extra, subckt="biquad_probed"):
    """One biquad at one kept value, biased by its own bias cell and DAC, vi at vcm, sum and bp loaded."""
    band, code, half = SETTINGS[setting]
    return f"""{tune_bias(tag, code, half, f"itune_{tag}", f"core_{tag}", f"cmfb_{tag}")}
x{tag} vi vi sump_{tag} sumn_{tag} bpp_{tag} bpn_{tag} itune_{tag} core_{tag} cmfb_{tag} vcm
+ qon qoff qon qoff qoff qon {band_pins(band)} vdd vss {extra} {subckt}
cloadsp_{tag} sump_{tag} 0 100f
cloadsn_{tag} sumn_{tag} 0 100f
ctapbp_{tag} bpp_{tag} 0 10f
ctapbn_{tag} bpn_{tag} 0 10f"""


def supplies(corner, vcm_ac=""):
    vdd = corner.vdd
    return f"""vdd vdd 0 {vdd}
vvss vss 0 0
vref vcm 0 dc 0.5 {vcm_ac}
vvi vi 0 dc 0.5
vqon qon 0 {vdd}
vqoff qoff 0 0"""


def loop_deck(corner, loop):
    """Four copies of the broken biquad: each code with voltage and with current injection."""
    name = loop[0]
    blocks, probes, analyses = [], [], []
    for code in codes(corner):
        for mode in ("v", "i"):
            tag = f"{mode}{code}"
            blocks.append(instance_block(corner, tag, code, f"load_{tag} drive_{tag}"))
            probes.append(f"vprobe_{tag} load_{tag} drive_{tag} dc 0 ac {1 if mode == 'v' else 0}")
            probes.append(f"iprobe_{tag} 0 load_{tag} dc 0 ac {1 if mode == 'i' else 0}")
        analyses.append(f"let tv_{code} = -v(drive_v{code})/v(load_v{code})")
        analyses.append(f"let ti_{code} = i(vprobe_i{code})/(1 - i(vprobe_i{code}))")
        table = corner.path(f"{name}_{code}.txt")
        analyses.append(f"wrdata {table} real(tv_{code}) imag(tv_{code}) real(ti_{code}) imag(ti_{code})")
    saves = " ".join(f"load_v{code} drive_v{code} i(vprobe_i{code})" for code in codes(corner))
    return f"""biquad {name} loop broken at its driving pins
{corner.includes(parents=[])}
{probed_biquad(loop)}
{HOLD}
{supplies(corner)}
{chr(10).join(blocks)}
{chr(10).join(probes)}
.control
set num_threads=1
save {saves}
{SWEEP}
{chr(10).join(analyses)}
.endc
.end
"""


def peaking_deck(corner):
    """The closed loops with the reference moved: common mode of bp, lp and sum against vcm."""
    blocks, analyses = [], []
    for code in codes(corner):
        blocks.append(instance_block(corner, code, code, "", subckt="biquad"))
        columns = []
        for node in ("bp", "lp", "sum"):
            plus, minus = (f"x{code}.{node}p", f"x{code}.{node}n") if node == "lp" else \
                (f"{node}p_{code}", f"{node}n_{code}")
            analyses.append(f"let cm_{node}_{code} = mag((v({plus}) + v({minus}))/2/v(vcm))")
            columns.append(f"cm_{node}_{code}")
        analyses.append(f"wrdata {corner.path('peaking_' + code + '.txt')} {' '.join(columns)}")
    return f"""biquad common-mode response to the reference
{corner.includes(parents=["biquad"])}
{HOLD}
{supplies(corner, "ac 1")}
{chr(10).join(blocks)}
.control
set num_threads=1
{SWEEP}
{chr(10).join(analyses)}
.endc
.end
"""


def run():
    corner = Corner()
    margins = []
    for loop in LOOPS:
        name = loop[0]
        corner.run(name, loop_deck(corner, loop))
        for code in codes(corner):
            frequency, gain = loop_gain(measure.read_table(corner.path(f"{name}_{code}.txt"), 8))
            unity, phase_margin, low_db = margin(frequency, gain)
            emit(f"pm_{name}_{code}_deg", phase_margin)
            emit(f"dc_gain_{name}_{code}_db", low_db)
            if unity is not None:
                emit(f"unity_{name}_{code}_mhz", unity / 1e6)
            margins.append(phase_margin)

    corner.run("peaking", peaking_deck(corner))
    for code in codes(corner):
        rows = measure.read_table(corner.path(f"peaking_{code}.txt"), 6)
        for column, node in ((1, "bp"), (3, "lp"), (5, "sum")):
            response = rows[:, column]
            emit(f"cm_peaking_{node}_{code}_db", 20 * math.log10(response.max() / response[0]))

    emit("phase_margin_deg", min(margins))


if __name__ == "__main__":
    main(run)
