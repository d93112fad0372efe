import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import COLUMN_PITCH, ISLAND_REACH, SD, Canvas, Mos, Resistor, Row, Segment, band, nm, snap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["biquad", "gm_tuned", "gm_sum", "cmfb", "core_bias"]

KINDS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
    "sky130_fd_pr__res_high_po": "res",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
}


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params


class Subckt:
    def __init__(self, name, ports, defaults):
        self.name, self.ports, self.defaults, self.lines = name, ports, defaults, []


def value(text, scope):
    text = text.strip("{}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text)
    if match:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    return float(eval(text, {}, dict(scope)))


def read_netlists():
    subckts = {}
    for name in CELLS:
        with open(os.path.join(ROOT, "cells", name + ".spice")) as handle:
            joined = handle.read().replace("\n+", " ")
        current = None
        for line in joined.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=") for w in words[2:] if "=" in w)
                current = subckts[words[1]] = Subckt(words[1], ports, defaults)
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current.lines.append(words)
    return subckts


def devices(subckt, params):
    scope = {k: value(v, {}) for k, v in subckt.defaults.items()}
    scope.update(params)
    result = {}
    for words in subckt.lines:
        name = words[0][1:]
        if words[0][0].lower() == "c":
            raise SystemExit("%s: ideal capacitor %s has no layout" % (subckt.name, words[0]))
        nodes = [w for w in words[1:] if "=" not in w]
        settings = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes.pop()
        values = {k: value(v, scope) for k, v in settings.items()}
        result[name] = Device(name, nodes, model, values)
    return result


# every transistor, resistor and capacitor of the core, named instance.device, with inner nets
# named instance_net
def flatten(subckts, name="biquad"):
    table = {}
    for device in devices(subckts[name], {}).values():
        if device.model not in subckts:
            table[device.name] = device
            continue
        child = subckts[device.model]
        mapping = dict(zip(child.ports, device.nodes))
        for inner in devices(child, device.params).values():
            nodes = [mapping.get(n, "%s_%s" % (device.name, n)) for n in inner.nodes]
            if inner.model in KINDS and KINDS[inner.model] == "res":
                nodes = nodes[:2] + [mapping.get(inner.nodes[2], inner.nodes[2])]
            table[device.name + "." + inner.name] = Device(device.name + "." + inner.name, nodes,
                                                           inner.model, inner.params)
    return table


# fingers at the schematic width, so that each stays in its model's width bin; count times the
# multiplier, or the fingers given
def split(device, count=1):
    w, m = device.params["w"], int(round(device.params.get("m", 1)))
    return w / count, count * m


def islands(kind, width, length, count, source, drain, gate, strap=None):
    most = max(1, int((ISLAND_REACH - SD) // (nm(length) + SD)))
    result = []
    while count > 0:
        run = min(count, most)
        nets = [source if k % 2 == 0 else drain for k in range(run + 1)]
        result.append(Mos(kind, width, length, nets, gate, strap))
        count -= run
    return result


def mos(device, count=1, strap=None):
    drain, gate, source, body = device.nodes
    width, total = split(device, count)
    return islands(KINDS[device.model], width, device.params["l"], total, source, drain, gate, strap)


# two devices interleaved ABBA, with a dummy at each end where asked. A single-finger pair is
# split in two for the interleave.
def pair(first, second, dummies=False):
    width, count = split(first)
    if dummies and count == 1:
        width, count = split(first, 2)
    order = ([first, second, second, first] * count)[:2 * count]
    return group(order, width, dummies)


def group(order, width, dummies):
    first = order[0]
    kind = KINDS[first.model]
    runs = []
    for device in order:
        if runs and runs[-1][0] is device:
            runs[-1][1] += 1
        else:
            runs.append([device, 1])
    result = []
    for device, run in runs:
        drain, gate, source, _ = device.nodes
        result += islands(kind, width, first.params["l"], run, source, drain, gate)
    if dummies:
        body = first.nodes[3]
        dummy = Mos(kind, width, first.params["l"], [body, body], body)
        result = [dummy] + result + [dummy]
    return result


# a finger order whose right half is its left half mirrored with the two devices swapped, with
# the centroids as close as that allows (exactly common where n is even); fewest runs among those
def symmetric_order(n):
    best = None
    for bits in range(2 ** n):
        left = [(bits >> k) & 1 for k in range(n)]
        full = left + [1 - b for b in reversed(left)]
        a = [i for i, v in enumerate(full) if v]
        b = [i for i, v in enumerate(full) if not v]
        error = abs(sum(a) - sum(b))
        runs = 1 + sum(1 for i in range(1, 2 * n) if full[i] != full[i - 1])
        key = (error, runs, bits)
        if best is None or key < best[0]:
            best = (key, full)
    return best[1]


# the input pairs of a bank as a row of two mirrored halves: single-unit pairs as ABBA on the left
# and BAAB on the right at the ends, the others in symmetric orders nested about the middle,
# each group between dummies. Two-unit pairs are cut to four fingers for that.
def input_row(pairs):
    singles, nested = [], []
    for first, second in pairs:
        width, count = split(first)
        if count == 1:
            singles.append((first, second, width / 2))
        else:
            if count < 4:
                width, count = width / 2, count * 2
            nested.append((first, second, width, count))
    if len(singles) % 2:
        raise SystemExit("input pairs: an odd number of single-unit pairs has no mirror partner")
    left, right = [], []
    for k in range(0, len(singles), 2):
        (a, b, width), (c, e, _) = singles[k], singles[k + 1]
        left += group([a, b, b, a], width, True)
        right += group([e, c, c, e], width, True)
    for a, b, width, count in reversed(nested):
        half = symmetric_order(count)[:count]
        left += group([a if v else b for v in half], width, True)
        right += group([b if v else a for v in half], width, True)
    return Row("down", sides=[(Segment("pfet_lvt", "vdd", left), Segment("pfet_lvt", "vdd", right))])


def resistor(device, strip=None, flip=False):
    w = device.params["w"]
    count = max(1, round(w / strip)) if strip else 1
    nets = device.nodes[:2][::-1] if flip else device.nodes[:2]
    return Resistor(w / count, device.params["l"], count, nets)


# Fingers stay in the schematic's model width bin, most of them at the schematic width: the
# width-27 loads in two fingers of 13.5 carry 3% less at equal bias, where fingers of 4.5 would
# cost 9 to 14%.
LOAD_FINGERS = 2
LOAD_ROWS = 3

# met1 runs the whole length of a switch's source and drain strips, for its on-resistance; other
# devices strap only the end towards their channel, which keeps the drain-source coupling low
FULL_STRAP = 10 ** 6


def body(device):
    return device.nodes[3]


def well(kind):
    return "pfet_lvt" if kind == "pfet" else kind


# a bank of gm_tuned instances, listed from the centre outward: each instance's p branch on the
# left and its n branch mirrored on the right, the input pairs in the middle
def gm_bank(flat, names):
    d = lambda n, role: flat[n + "." + role]
    outer = list(reversed(names))
    rows = []

    # trims, parking and enable switches in two rows, each to its own channel below
    left = [i for n in outer for role in ("trimp", "npoff", "loadoff", "tailonn") for i in mos(d(n, role))]
    right = [i for n in outer for role in ("trimn", "nnoff", "cmoff", "ncasoff") for i in mos(d(n, role))]
    rows.append(Row("down", sides=[(Segment("nfet", "vss", left), Segment("nfet", "vss", right))]))
    left = [i for n in outer for role in ("loadon", "cmon") for i in mos(d(n, role))]
    right = [i for n in outer for role in ("ncason",) for i in mos(d(n, role))]
    enables = [i for n in outer for role in ("tailon", "tailoff") for i in mos(d(n, role))]
    rows.append(Row("down", sides=[(Segment("nfet", "vss", left), Segment("nfet", "vss", right)),
                                   (Segment("pfet_lvt", "vdd", enables[: len(enables) // 2]),
                                    Segment("pfet_lvt", "vdd", enables[len(enables) // 2:]))]))

    # loads, then the nmos cascodes, whose drains meet the pmos cascodes' in the output channel; the
    # cascodes keep to the band edges, where the outputs leave
    for role, count, outer_edge in (("load", LOAD_FINGERS, False), ("ncas", 1, True)):
        left = [i for n in outer for i in mos(d(n, role + "p"), count)]
        right = [i for n in outer for i in mos(d(n, role + "n"), count)]
        rows.append(Row("up", sides=[(Segment("nfet", "vss", left), Segment("nfet", "vss", right))], outer=outer_edge))
    sides = [(Segment("pfet_lvt", body(d(n, "casp")), mos(d(n, "casp"))),
              Segment("pfet_lvt", body(d(n, "casn")), mos(d(n, "casn")))) for n in names]
    rows.append(Row("down", sides=sides, outer=True))

    # input pairs
    rows.append(input_row([(d(n, "inp"), d(n, "inn")) for n in names]))

    # tails, then the degeneration
    left = [i for n in outer for i in mos(d(n, "tailp"))]
    right = [i for n in outer for i in mos(d(n, "tailn"))]
    rows.append(Row("down", sides=[(Segment("pfet_lvt", "vdd", left), Segment("pfet_lvt", "vdd", right))]))
    rows.append(Row("down", center=[Segment("res", None, [resistor(d(n, "deg"), 0.35) for n in names])]))
    return rows


# summers, listed from the centre outward; their long loads take LOAD_ROWS rows
def gm_sum_bank(flat, names):
    d = lambda n, role: flat[n + "." + role]
    outer = list(reversed(names))

    def side(role, kind="nfet", body="vss"):
        return [(Segment(kind, body, [i for n in outer for i in mos(d(n, role + "p"))]),
                 Segment(kind, body, [i for n in outer for i in mos(d(n, role + "n"))]))]

    rows = [Row("down", sides=side("trim"))]
    parts = {}
    for branch in "pn":
        parts[branch] = [[] for _ in range(LOAD_ROWS)]
        for n in outer:
            device = d(n, "load" + branch)
            width, count = split(device)
            drain, gate, source, _ = device.nodes
            for k in range(LOAD_ROWS):
                run = count // LOAD_ROWS + (1 if k < count % LOAD_ROWS else 0)
                parts[branch][k] += islands("nfet", width, device.params["l"], run, source, drain, gate)
    for k in range(LOAD_ROWS):
        face = "down" if k < LOAD_ROWS - 1 else "up"
        rows.append(Row(face, sides=[(Segment("nfet", "vss", parts["p"][k]), Segment("nfet", "vss", parts["n"][k]))]))
    rows.append(Row("up", sides=side("ncas"), outer=True))
    rows.append(Row("down", sides=[(Segment("pfet_lvt", body(d(n, "casp")), mos(d(n, "casp"))),
                                    Segment("pfet_lvt", body(d(n, "casn")), mos(d(n, "casn")))) for n in names],
                    outer=True))
    rows.append(input_row([(d(n, "inp"), d(n, "inn")) for n in names]))
    rows.append(Row("down", sides=side("tail", "pfet_lvt", "vdd")))
    rows.append(Row("down", center=[Segment("res", None, [resistor(d(n, "deg"), 0.35) for n in names])]))
    return rows


# common-mode sensors, listed from the centre outward: the sensing side a (inp) right, b left.
# The summer's load resistor goes below its sensor, its heads on the sensed nets.
def cmfb_rows(flat, names, load=None):
    d = lambda n, role: flat[n + "." + role]
    loads = [i for n in names for role in ("dump", "diode", "dcas") for i in mos(d(n, role))]
    rows = [Row("down", center=[Segment("nfet", "vss", loads)])]
    if load is not None:
        rows.append(Row("up", center=[Segment("res", None, [load])]))
    sides = [(Segment("pfet_lvt", body(d(n, "sensen")), pair(d(n, "sensen"), d(n, "refb"))),
              Segment("pfet_lvt", body(d(n, "sensep")), pair(d(n, "sensep"), d(n, "refa"))))
             for n in names]
    rows.append(Row("down", sides=sides, outer=True))
    left = [i for n in reversed(names) for i in mos(d(n, "tailb"))]
    right = [i for n in reversed(names) for i in mos(d(n, "taila"))]
    rows.append(Row("down", sides=[(Segment("pfet_lvt", "vdd", left), Segment("pfet_lvt", "vdd", right))]))
    return rows


# the bias cell, rows of one body each, wells split where the body changes; the load replica is
# drawn in two fingers like the loads
BIAS_FINGERS = {"repload": 2}
BIAS_ROWS = [
    ("down", ["repload", "srepload"]),
    ("down", ["repncas", "pcndiode", "pcsink", "pcfix", "ncdiode", "fixdiode", "srepncas", "spcsink", "sncdiode"]),
    ("down", ["repcas", "pcdiode", "srepcas", "spcdiode"]),
    ("down", ["reptail", "repin", "pctail", "pcref", "pcntail", "nctail", "ncfix"]),
    ("down", ["itune", "core", "cmfbdiode", "fixtail", "sreptail", "srepin", "spctail", "spcref", "snctail"]),
]


def bias_rows(flat):
    rows = []
    for face, names in BIAS_ROWS:
        segments = []
        for name in names:
            device = flat["bias." + name]
            key = (well(KINDS[device.model]), body(device))
            elements = mos(device, BIAS_FINGERS.get(name, 1))
            if segments and segments[-1][0] == key:
                segments[-1][1].extend(elements)
            else:
                segments.append((key, elements))
        rows.append(Row(face, center=[Segment(key[0], key[1], elements) for key, elements in segments]))
    return rows


# floor plan, distances in nm
BAND_GAP = 2000         # between bands, where a lead's crossing runs
TRUNK = 500             # met4 signal trunk
TRUNK_PITCH = 6000
TRUNK_CLEAR = 3000      # first trunk beyond the widest band edge
CAP_CLEAR = 3000        # trunk to the first capacitor
STACK_GAP = 2400        # between capacitors of a stack
RAIL = 600
RAIL_PITCH = 1600
SPINE = 400
WIDE = 2000             # vdd and vss spines

# capacitors that close the lp stack, and the rail of their lower plates
DAMP_ROLES = {"lp": ["damp"], "bp": ["damp"]}
DAMP_RAILS = {"itune3", "itune4"}

# rails of the grounded capacitors' leads, tail devices in triode, besides vss for their sinks
LEAD_RAILS = {"itune", "vdd"}

LEFT = {"bp": "bpn", "lp": "lpn", "vi": "vip", "sum": "sumn"}
RIGHT = {"bp": "bpp", "lp": "lpp", "vi": "vin", "sum": "sump"}
TRUNKS = ["sum", "vi", "bp", "lp"]


# a grounded capacitor's lead and the sink that holds its plate off vdd
def lead_cell(layout, name, lead, leak, rails):
    return band(layout, name, [Row("up", center=[Segment("pfet_lvt", body(lead), mos(lead) + mos(leak))])],
                {lead.nodes[0]: "right"}, rails)


def element_nets(rows):
    nets = set()
    for row in rows:
        for segment, _, _ in row.places:
            for element in segment.elements:
                for net in list(getattr(element, "nets", [])) + [getattr(element, "gate", None), getattr(element, "net", None)]:
                    if net:
                        nets.add(net)
    return nets


def landing(canvas, x, y):
    canvas.square("via2", x, y, 200)
    canvas.box("m3", x - 200, y - 250, x + 200, y + 700)
    canvas.square("via3", x, y + 450, 200)
    return y + 450


# a capacitor left of x_inner, centred at y
def capacitor(canvas, device, x_inner, y):
    w, l = nm(device.params["w"]), nm(device.params["l"])
    canvas.box("capm", x_inner - w, y - l / 2, x_inner, y + l / 2)
    canvas.box("m3", x_inner - w - 200, y - l / 2 - 200, x_inner + 200, y + l / 2 + 200)
    return w, l


# top plate contact: a met4 patch over the capacitor's inner edge, reaching x_to. The patch is
# kept small because Magic counts met4 over the plate as wiring capacitance.
def top_contact(canvas, x_inner, y, x_to):
    canvas.box("m4", x_inner - 1400, y - 800, x_to, y + 800)
    for i in range(3):
        for j in range(3):
            canvas.square("via3", x_inner - 400 - 400 * i, y - 400 + 400 * j, 200)


def label(canvas, layer, net, x, y):
    canvas.label(layer, net, x, y, 100)


def core(layout, flat, subckt):
    top = layout.create_cell("biquad")
    canvas = Canvas(layout, top)

    # bands from the bottom: name, rows, signal kinds, flipped upside down, kinds that cross it, and
    # the side whose signal takes the met1 jog where a pair swaps tracks (alternated between bands)
    specs = [
        ("gm34", cmfb_rows(flat, ["cmfblp"]) + gm_bank(flat, ["gm3", "gm4"]) +
         [Row("down", center=[Segment("res", None, [resistor(flat["tune3"]), resistor(flat["tune4"])])])], ["bp", "lp"], False, ["lp"], "left"),
        ("gm2", cmfb_rows(flat, ["cmfbbp"]) + gm_bank(flat, ["gm2", "gm2a", "gm2b", "gm2c"]), ["bp"], False, ["bp"],
         "right"),
        ("gm1", gm_bank(flat, ["gm1", "gm1a", "gm1b", "gm1c"]), ["bp", "vi"], False, [], "left"),
        ("gmfs", gm_sum_bank(flat, ["gms", "gmf"]), ["sum", "vi", "bp"], True, [], "right"),
        ("sum", cmfb_rows(flat, ["cmfbsum"], load=resistor(flat["load"], flip=True)), ["sum"], False, [], "left"),
        ("bias", bias_rows(flat), [], False, [], "left"),
    ]
    signals = set(LEFT.values()) | set(RIGHT.values())
    ports = list(subckt.ports)

    # spines: nets of more than one band, or ports, that are not signals; vss and vdd are wide
    seen = {}
    for name, rows, _, _, _, _ in specs:
        for net in element_nets(rows):
            seen.setdefault(net, set()).add(name)
    spine_nets = sorted(n for n, where in seen.items()
                        if n not in signals and (len(where) > 1 or n in ports or n in DAMP_RAILS))
    order = ["vss"] + [n for n in spine_nets if n not in ("vss", "vdd")] + ["vdd"]
    columns = []
    for net in order:
        columns += [None, net, None] if net in ("vss", "vdd") else [net, None]
    offset = (len(columns) - 1) / 2
    spine_x = {net: (k - offset) * COLUMN_PITCH for k, net in enumerate(columns) if net}
    reserved = [(k - offset) * COLUMN_PITCH for k in range(len(columns))]

    # bands stacked from the bottom, their ports and spine pieces in top coordinates
    base, built, port, far, pieces = {}, {}, {}, {}, {}
    y = 0
    for name, rows, kinds, flipped, crossed, jog in specs:
        sides, pairs, through = {}, [], []
        for kind in kinds:
            sides[LEFT[kind]], sides[RIGHT[kind]] = "left", "right"
            pairs.append((LEFT[kind], RIGHT[kind]))
        for kind in crossed:
            through += [LEFT[kind], RIGHT[kind]]
        nets = element_nets(rows)
        spines = {n: x for n, x in spine_x.items() if n in nets}
        b = built[name] = band(layout, name, rows, sides, spines, pairs, reserved, through, jog)
        place = lambda v: y + (b.height - v if flipped else v)
        trans = db.Trans(db.Trans.M0, db.Vector(0, snap(y + b.height))) if flipped else db.Trans(db.Vector(0, snap(y)))
        top.insert(db.CellInstArray(b.cell.cell_index(), trans))
        base[name] = y
        for net, exits in b.ports.items():
            for side, py in exits:
                port.setdefault(net, []).append((name, place(py)))
        for net, (side, py) in b.far.items():
            far[net] = place(py)
        for net, (lo, hi) in b.pieces.items():
            lo, hi = sorted((place(lo), place(hi)))
            old = pieces.get(net, (lo, hi))
            pieces[net] = (min(old[0], lo), max(old[1], hi))
        y += b.height + BAND_GAP
    height = y - BAND_GAP

    # trunks one pitch apart from the widest band edge outwards, capacitor stacks beyond, then the
    # band switches and their rails
    edge = max(b.width for b in built.values()) / 2 + TRUNK_CLEAR
    trunk_x = {kind: -(edge + k * TRUNK_PITCH) for k, kind in enumerate(TRUNKS)}
    x_cap = {kind: trunk_x[kind] - CAP_CLEAR for kind in ("bp", "lp")}
    widest = max(nm(d.params["w"]) for d in flat.values() if KINDS.get(d.model) == "cap")
    x_tab = min(x_cap.values()) - widest - 9000
    probe = band(layout, "probe", [Row("up", center=[Segment("nfet", "vss", mos(flat["s1bpn"], 2))])],
                 {flat["s1bpn"].nodes[0]: "right"}, {})
    switch_width = probe.width
    layout.delete_cell(probe.cell.cell_index())
    probe = lead_cell(layout, "probe", flat["leadgbpn"], flat["leakgbpn"], {})
    switch_width = max(switch_width, probe.width)
    layout.delete_cell(probe.cell.cell_index())
    x_switch = x_tab - 800 - switch_width / 2
    rail_names = ["vss", "bc1", "bc2", "bc3"] + sorted(DAMP_RAILS) + sorted(LEAD_RAILS)
    rail_x = {net: x_switch - switch_width / 2 - 1000 - k * RAIL_PITCH for k, net in enumerate(rail_names)}

    spans = {}
    rail_top, rail_low = 0, 0
    for side, nets in (("left", LEFT), ("right", RIGHT)):
        flip = db.Trans(db.Trans.M90, db.Vector(0, 0)) if side == "right" else db.Trans()
        canvas.trans = flip
        extent = {}

        def use(kind, y):
            lo, hi = extent.get(kind, (y, y))
            extent[kind] = (min(lo, y), max(hi, y))

        # band ports onto the trunks
        for name, _, kinds, _, _, _ in specs:
            for kind in kinds:
                for where, py in port.get(nets[kind], []):
                    if where != name:
                        continue
                    canvas.box("m2", trunk_x[kind] - 200, py - 150, -built[name].width / 2, py + 150)
                    use(kind, landing(canvas, trunk_x[kind], py))

        # a stack: the lead at the height where the far net's track leaves the band on this side,
        # its floating capacitor next, then the grounded and band capacitors, upwards for bp and
        # downwards for lp
        n_or_p = "n" if side == "left" else "p"
        a_or_b = "a" if side == "left" else "b"
        other = RIGHT if side == "left" else LEFT
        for kind, step in (("bp", 1), ("lp", -1)):
            x_t, x_i = trunk_x[kind], x_cap[kind]
            line = far[other[kind]]
            lead = resistor(flat["lead" + kind + a_or_b])
            lx = x_i - lead.width
            ly = line - 600 if step > 0 else line - lead.height + 600
            canvas.trans = flip * db.Trans(db.Vector(snap(lx), snap(ly)))
            lead.draw(canvas)
            canvas.trans = flip
            outer_x = lx + 200 + 1050
            inner_x = lx + 200 + lead.head + lead.l + 1050
            canvas.square("via1", outer_x, line, 150)
            canvas.box("m2", outer_x - 200, line - 150, -built["gm2" if kind == "bp" else "gm34"].width / 2, line + 150)
            yb = ly + lead.height - 700 if step > 0 else ly + 500
            canvas.square("via1", inner_x, yb, 150)
            canvas.box("m2", inner_x - 200, yb - 150, inner_x + 200, yb + 150)
            up = landing(canvas, inner_x, yb)
            floating = flat["cap" + kind + a_or_b]
            l = nm(floating.params["l"])
            yc = ly + lead.height + 2000 + l / 2 if step > 0 else ly - 2000 - l / 2
            capacitor(canvas, floating, x_i, yc)
            top_contact(canvas, x_i, yc, x_i - 100)
            canvas.box("m4", inner_x - 250, min(up, yc) - 200, inner_x + 250, max(up, yc) + 200)
            canvas.box("m3", x_i, yc - 500, x_t + 300, yc + 500)
            canvas.square("via3", x_t, yc, 200)
            use(kind, yc)
            y = yc + step * (l / 2 + STACK_GAP)
            def stacked(role, y):
                device = flat[role + kind + n_or_p]
                w, l = nm(device.params["w"]), nm(device.params["l"])
                yc = y + step * l / 2
                capacitor(canvas, device, x_i, yc)
                top_contact(canvas, x_i, yc, x_t + TRUNK / 2)
                use(kind, yc)
                return device, w, l, yc

            # a band capacitor's switch, or the grounded capacitor's lead, in the column beyond the tab
            for role in ("cap", "b1", "b2", "b3"):
                device, w, l, yc = stacked(role, y)
                if role == "cap":
                    element, leak = flat["lead" + device.nodes[1]], flat["leak" + device.nodes[1]]
                    rails = {net: rail_x[net] - x_switch for net in (*element.nodes[1:3], leak.nodes[0])}
                    cell = lead_cell(layout, "lead_" + element.name, element, leak, rails)
                else:
                    element = flat["s" + role[1:] + kind + n_or_p]
                    rails = {"vss": rail_x["vss"] - x_switch, element.nodes[1]: rail_x[element.nodes[1]] - x_switch}
                    cell = band(layout, "switch_" + element.name,
                                [Row("up", center=[Segment("nfet", "vss", mos(element, 2, FULL_STRAP))])],
                                {element.nodes[0]: "right"}, rails)
                py = cell.ports[element.nodes[0]][0][1]
                top.insert(db.CellInstArray(cell.cell.cell_index(),
                                            flip * db.Trans(db.Vector(snap(x_switch), snap(yc - py)))))
                canvas.box("m3", x_tab, yc - 500, x_i - w, yc + 500)
                canvas.square("via2", x_tab + 300, yc, 200)
                canvas.box("m2", x_switch + cell.width / 2 - 100, yc - 150, x_tab + 500, yc + 150)
                rail_top = max(rail_top, yc - py + cell.height)
                rail_low = min(rail_low, yc - py)
                y = yc + step * (l / 2 + STACK_GAP)

            # damping capacitors past the band capacitors, lower plates on a rail of their own
            for role in DAMP_ROLES.get(kind, ()):
                device, w, l, yc = stacked(role, y)
                rail = rail_x[device.nodes[1]]
                canvas.box("m3", rail - 300, yc - 500, x_i - w, yc + 500)
                canvas.square("via3", rail, yc, 200)
                rail_top = max(rail_top, yc + l / 2)
                rail_low = min(rail_low, yc - l / 2)
                y = yc + step * (l / 2 + STACK_GAP)
            rail_top = max(rail_top, y)
        spans[side] = extent
        canvas.trans = db.Trans()

    # trunks, labelled at their top
    for side, nets in (("left", LEFT), ("right", RIGHT)):
        canvas.trans = db.Trans(db.Trans.M90, db.Vector(0, 0)) if side == "right" else db.Trans()
        for kind, (lo, hi) in spans[side].items():
            canvas.box("m4", trunk_x[kind] - TRUNK / 2, lo - 300, trunk_x[kind] + TRUNK / 2, hi + 300)
            label(canvas, "m4pin", nets[kind], trunk_x[kind], hi)
    canvas.trans = db.Trans()

    # rails, joined below everything by met3 bars, which the spines of the same nets reach
    bars = {net: min(rail_low, 0) - 3000 - k * RAIL_PITCH for k, net in enumerate(rail_names)}
    for sign in (-1, 1):
        for net, x in rail_x.items():
            canvas.box("m4", sign * x - RAIL / 2, bars[net] - 300, sign * x + RAIL / 2, rail_top)
            canvas.square("via3", sign * x, bars[net], 200)
    for net, y in bars.items():
        x = -rail_x[net]
        canvas.box("m3", -x - 400, y - 300, x + 400, y + 300)
        if net in ports:
            label(canvas, "m3pin", net, x, y)
    for net, x in spine_x.items():
        lo, hi = pieces[net]
        width = WIDE if net in ("vss", "vdd") else SPINE
        if net == "vss" or net in DAMP_RAILS | LEAD_RAILS:
            lo = bars[net]
            canvas.square("via3", x, bars[net], 200)
        canvas.box("m4", x - width / 2, lo - 300, x + width / 2, hi + 300)
        if net in ports:
            label(canvas, "m4pin", net, x, hi)
    return top


# the whole core from its schematics, in a layout of its own
def drawn_core():
    layout = db.Layout()
    layout.dbu = 0.001
    subckts = read_netlists()
    core(layout, flatten(subckts), subckts["biquad"])
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    layout = drawn_core()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)


# a picture for the documents: wells, diffusion, resistors, MIM plates, met4 trunks and spines,
# the outline of the core and of each band, on white
VIEW = [((64, 20), "#e4dcf4"), ((65, 20), "#3c9a3c"), ((86, 20), "#e08a2c"), ((89, 44), "#8e3fbf"),
        ((71, 20), "#2f5fd0"), ((235, 4), "#000000")]


def picture(gds, png, height=1400):
    import klayout.lay as lay
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    outline = layout.layer(235, 4)
    frames = [top.bbox()] + [inst.bbox() for inst in top.each_inst() if not inst.cell.name.startswith("switch")]
    for box in frames:
        path = db.Path([box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom), box.p1], 600)
        top.shapes(outline).insert(path)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.clear_layers()
    for (number, datatype), color in VIEW:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (number, datatype)
        node.fill_color = node.frame_color = int(color[1:], 16)
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.bbox()
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    sign(png, "layout/biquad.py --png (make layout_png)")


# a tEXt chunk after the header, naming the picture's generator
def sign(png, text):
    import struct
    import zlib
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    with open(png, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    main()
