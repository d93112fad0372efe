"""Loop gain of every common-mode and replica loop of the biquad in the whole analog part, by Middlebrook's double injection."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hopin import measure, probe
from hopin.loop import loop_gain, margin
from hopin.bench import ROOT, BenchError, Corner, emit, main

# the ends of the tuning range: least capacitance at the top current, most at the bottom
SETTINGS = {"top": (3, 63, 1), "bottom": (0, 0, 0)}


def codes(corner):
    return tuple(SETTINGS)

# loop name, the cell that holds the loop in the schematic, the net to break, the instances
# that drive it there; in the drawn core, the nets that only the drivers touch and whether
# their gates on the net move with them
LOOPS = (
    ("cmfb_bp", "biquad", "cmbp", ("xcmfbbp",), ("xcmfbbp_sa", "xcmfbbp_sb", "xcmfbbp_cd"), True),
    ("cmfb_lp", "biquad", "cmlp", ("xcmfblp",), ("xcmfblp_sa", "xcmfblp_sb", "xcmfblp_cd"), True),
    ("cmfb_sum", "biquad", "cmsum", ("xcmfbsum",), ("xcmfbsum_sa", "xcmfbsum_sb", "xcmfbsum_cd"), True),
    ("replica", "core_bias", "nload", ("xrepcas", "xrepncas"), ("xbias_ri", "xbias_rn"), False),
    ("sum_replica", "core_bias", "snload", ("xsrepcas", "xsrepncas"), ("xbias_sri", "xbias_srn"), False),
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


def probed_biquad(corner, loop):
    """biquad_probed, the biquad with one loop broken; its last two ports are the load and drive sides.

    The drawn core comes from the netlist that signoff hands the bench, flat, and its loop
    is split at the pins of the devices that touch the driver's own nets. The schematic is
    split at the driving instance.
    """
    _, owner, net, drivers, anchors, gates = loop
    if "biquad" in corner.defined():
        with open(corner.netlist) as handle:
            lines = probe.subckt(handle.read(), "biquad")
        return probe.break_net(lines, net, anchors, gates, "biquad_probed")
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


def probed_analog():
    """hopin_analog_probed: the whole analog part around biquad_probed, with its two probe ports."""
    lines = probe.subckt(open(os.path.join(ROOT, "cells", "hopin_analog.spice")).read(), "hopin_analog")
    uses = [index for index, line in enumerate(lines) if line.split()[-1:] == ["biquad"]]
    if len(uses) != 1:
        raise BenchError("hopin_analog: biquad is not used exactly once")
    words = lines[uses[0]].split()
    lines[uses[0]] = " ".join(words[:-1] + ["probe_load", "probe_drive", "biquad_probed"])
    lines[0] = lines[0].replace("hopin_analog", "hopin_analog_probed", 1) + " probe_load probe_drive"
    lines[-1] = ".ends hopin_analog_probed"
    return "\n".join(lines)


def instance_block(corner, tag, setting):
    """The whole analog part at one kept value, its pins as in normal operation, outputs loaded."""
    band, code, half = SETTINGS[setting]
    value = band << 6 | code
    bits = " ".join("vdd" if value >> bit & 1 else "vss" for bit in range(8))
    return f"""rinp_{tag} in_p_{tag} 0 50
rinn_{tag} in_n_{tag} 0 50
rtonep_{tag} tone_p_{tag} 0 50
rtonen_{tag} tone_n_{tag} 0 50
x{tag} in_p_{tag} in_n_{tag} tone_p_{tag} tone_n_{tag} out_p_{tag} out_n_{tag} vdd {bits}
+ {"vdd" if half else "vss"} vss vss vss vdd vss pd_{tag} vdd vss load_{tag} drive_{tag} hopin_analog_probed
rloadp_{tag} out_p_{tag} 0 10k
cloadp_{tag} out_p_{tag} 0 2p
rloadn_{tag} out_n_{tag} 0 10k
cloadn_{tag} out_n_{tag} 0 2p"""


def loop_deck(corner, loop):
    """Four copies of the analog part with the loop broken: each code with voltage and with current injection."""
    name = loop[0]
    blocks, probes, analyses = [], [], []
    for code in codes(corner):
        for mode in ("v", "i"):
            tag = f"{mode}{code}"
            blocks.append(instance_block(corner, tag, code))
            probes.append(f"vprobe_{tag} load_{tag} drive_{tag} dc 0 ac {1 if mode == 'v' else 0}")
            probes.append(f"iprobe_{tag} 0 load_{tag} dc 0 ac {1 if mode == 'i' else 0}")
        analyses.append(f"let tv_{code} = -v(drive_v{code})/v(load_v{code})")
        analyses.append(f"let ti_{code} = i(vprobe_i{code})/(1 - i(vprobe_i{code}))")
        table = corner.path(f"{name}_{code}.txt")
        analyses.append(f"wrdata {table} real(tv_{code}) imag(tv_{code}) real(ti_{code}) imag(ti_{code})")
    saves = " ".join(f"load_v{code} drive_v{code} i(vprobe_i{code})" for code in codes(corner))
    return f"""hopin analog, {name} loop broken at its driving pins
{corner.includes(parents=[])}
{probed_biquad(corner, loop)}
{probed_analog()}
vdd vdd 0 {corner.vdd}
vvss vss 0 0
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
    emit("phase_margin_deg", min(margins))


if __name__ == "__main__":
    main(run)
