import argparse
import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GROUP_GAP, ISLAND_GAP, ISLAND_REACH, SD, Group, Instance, Mim, Mos, Resistor, build, nm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["biquad", "gm_tuned", "gm_sum", "cmfb", "core_bias"]

KINDS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
    "sky130_fd_pr__res_high_po": "res",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
}

# rows of each block from the bottom; ("pair", a, b) is drawn interleaved ABBA, with dummies
# at both ends where "dummies" follows. Sizes, multipliers and unit counts are read from the netlists.
PLANS = {
    "gm_tuned": [
        [("pair", "loadp", "loadn"), ("pair", "trimp", "trimn")],
        [("pair", "ncasp", "ncasn"), "npoff", "nnoff", "tailonn", "loadon", "loadoff", "cmon", "cmoff",
         "ncason", "ncasoff"],
        [("pair", "tailp", "tailn"), ("pair", "inp", "inn", "dummies"), "tailon", "tailoff"],
        ["casp", "casn", "deg"],
    ],
    "gm_sum": [
        [("pair", "loadp", "loadn"), ("pair", "trimp", "trimn")],
        [("pair", "ncasp", "ncasn")],
        [("pair", "tailp", "tailn")],
        [("pair", "inp", "inn", "dummies")],
        ["casp", "casn"],
        ["deg"],
    ],
    "cmfb": [
        ["dcas", "diode", "dump"],
        [("pair", "taila", "tailb")],
        [("pair", "sensep", "refa"), ("pair", "sensen", "refb")],
    ],
    "core_bias": [
        ["repncas", "repload", "pcndiode", "pcsink", "pcfix", "ncdiode", "fixdiode", "srepncas", "srepload",
         "spcsink", "sncdiode"],
        ["itune", "reptail", "repin", "pctail", "pcref", "pcntail", "nctail", "ncfix"],
        ["core", "cmfbdiode", "fixtail", "sreptail", "srepin", "spctail", "spcref", "snctail"],
        ["repcas", "pcdiode", "srepcas", "spcdiode"],
    ],
    "biquad": [
        ["s1bpp", "s2bpp", "s3bpp", "s1lpp", "s2lpp", "s3lpp", "s3lpn", "s2lpn", "s1lpn", "s3bpn", "s2bpn", "s1bpn"],
        [("pair", "capbpp", "capbpn"), ("pair", "b1bpp", "b1bpn"), ("pair", "b2bpp", "b2bpn"),
         ("pair", "b3bpp", "b3bpn"), "capbpa", "capbpb"],
        [("pair", "caplpp", "caplpn"), ("pair", "b1lpp", "b1lpn"), ("pair", "b2lpp", "b2lpn"),
         ("pair", "b3lpp", "b3lpn"), "caplpa", "caplpb"],
        ["leadbpa", "leadbpb", "leadlpa", "leadlpb", "load"],
        ["gm1", "gm1a", "gm1b", "gm1c"],
        ["gm2", "gm2a", "gm2b", "gm2c"],
        ["gmf", "gms", "gm3", "gm4"],
        ["bias", "cmfbbp", "cmfblp", "cmfbsum"],
    ],
}
WIDEST = {"gm_tuned": 5.0, "gm_sum": 5.0, "cmfb": 6.0, "core_bias": 6.0, "biquad": 5.0}
ROW_LIMIT = {"gm_tuned": 60.0, "gm_sum": 80.0, "cmfb": 60.0, "core_bias": 80.0, "biquad": 400.0}
STRIP = {"deg": 0.35}

# signal nets, whose wires keep away from every other wire
SIGNALS = {
    "gm_tuned": ["inp", "inn", "outp", "outn"],
    "gm_sum": ["inp", "inn", "outp", "outn"],
    "cmfb": ["inp", "inn"],
    "core_bias": [],
    "biquad": ["vip", "vin", "bpp", "bpn", "lpp", "lpn", "sump", "sumn", "bpa", "bpb", "lpa", "lpb"],
}
CAP_UNIT = 12.0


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
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        settings = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes.pop()
        values = {k: value(v, scope) for k, v in settings.items()}
        result[name] = Device(name, nodes, model, values)
    return result


def fingers(device, widest):
    w, m = device.params["w"], int(device.params.get("m", 1))
    least = max(1, math.ceil(w / widest - 1e-9))
    # a finger count that puts the finger width on the 5 nm grid, where one is near
    split = next((k for k in range(least, least + 4) if abs(w * 200 / k - round(w * 200 / k)) < 1e-6), least)
    return w / split, split * m


def islands(device, count, width):
    drain, gate, source, body = device.nodes
    kind = KINDS[device.model]
    most = max(1, int((ISLAND_REACH - SD) // (nm(device.params["l"]) + SD)))
    result = []
    while count > 0:
        run = min(count, most)
        nets = [source if k % 2 == 0 else drain for k in range(run + 1)]
        result.append(Mos(kind, width, device.params["l"], nets, gate, body))
        count -= run
    return result


def cap_units(device):
    w, l = device.params["w"], device.params["l"]
    split = max(1, math.ceil(max(w, l) / CAP_UNIT - 1e-9))
    return [Mim(w / split, l / split, device.nodes[0], device.nodes[1]) for _ in range(split * split)]


def pair_islands(first, second, dummies, widest):
    if KINDS[first.model] == "cap":
        units = list(zip(cap_units(first), cap_units(second)))
        return [unit for k, (a, b) in enumerate(units) for unit in ((a, b) if k % 2 == 0 else (b, a))]
    width, count = fingers(first, widest)
    order = ([first, second, second, first] * count)[:2 * count]
    result = []
    run = 1
    for k, device in enumerate(order):
        if k + 1 < len(order) and order[k + 1] is device:
            run += 1
            continue
        result += islands(device, run, width)
        run = 1
    if dummies:
        body = first.nodes[3]
        dummy = Mos(KINDS[first.model], width, first.params["l"], [body, body], body, body)
        result = [dummy] + result + [dummy]
    return result


def elements(item, table, widest):
    if not isinstance(item, tuple) and hasattr(table[item], "instance"):
        return [table[item].instance]
    if isinstance(item, tuple):
        first, second = table[item[1]], table[item[2]]
        return pair_islands(first, second, "dummies" in item, widest)
    device = table[item]
    kind = KINDS[device.model]
    if kind == "res":
        strip = STRIP.get(item, device.params["w"])
        count = max(1, round(device.params["w"] / strip))
        return [Resistor(device.params["w"] / count, device.params["l"], count, device.nodes[:2])]
    if kind == "cap":
        return cap_units(device)
    width, count = fingers(device, widest)
    return islands(device, count, width)


def body_of(item, table):
    name = item[1] if isinstance(item, tuple) else item
    device = table[name]
    if hasattr(device, "instance"):
        return "cell", None
    kind = KINDS[device.model]
    if kind in ("res", "cap"):
        return kind, None
    return kind, device.nodes[3]


def rows_of(plan, table, widest, limit):
    rows = []
    for row in plan:
        groups = []
        for item in row:
            key = body_of(item, table)
            parts = elements(item, table, widest)
            if groups and groups[-1][0] == key and key[0] != "cap":
                groups[-1][1].extend(parts)
            else:
                groups.append((key, parts))
        pieces = []
        for key, parts in groups:
            chunk = []
            for part in parts:
                if chunk and sum(p.width + ISLAND_GAP for p in chunk + [part]) > limit:
                    pieces.append(Group(key[0], key[1], chunk))
                    chunk = []
                chunk.append(part)
            pieces.append(Group(key[0], key[1], chunk))
        line = []
        for group in pieces:
            if line and sum(g.width + GROUP_GAP for g in line + [group]) > limit:
                rows.append(line)
                line = []
            line.append(group)
        rows.append(line)
    return rows


def block(layout, subckts, name, params, built, rows=None, top=False):
    subckt = subckts[name]
    table = devices(subckt, params)
    plan = PLANS[name] if rows is None else [PLANS[name][k] for k in rows]
    placed = set()
    for row in plan:
        for item in row:
            placed.update(item[1:3] if isinstance(item, tuple) else [item])
    missing = set(table) - placed
    if missing and rows is None:
        raise SystemExit("%s: devices without a place: %s" % (name, " ".join(sorted(missing))))
    for device in table.values():
        if device.model in subckts and device.name in placed:
            child = subckts[device.model]
            key = (device.model, tuple(sorted(device.params.items())))
            if key not in built:
                built[key] = block(layout, subckts, device.model, device.params, built)
            device.instance = Instance(built[key], dict(zip(child.ports, device.nodes)))
    suffix = "".join("_%s%g" % (k, v) for k, v in sorted(params.items()))
    limit = nm(ROW_LIMIT[name])
    ports = subckt.ports
    if rows is not None:
        ports = []
        for row in plan:
            for item in row:
                for part in (item[1:3] if isinstance(item, tuple) else [item]):
                    for net in table[part].nodes:
                        if net not in ports:
                            ports.append(net)
    drawn = rows_of(plan, table, WIDEST[name], limit)
    return build(layout, name + suffix, drawn, ports, order=subckt.ports, labels=top, signals=SIGNALS[name])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="biquad")
    parser.add_argument("--set", action="append", default=[], help="block parameter, as units=1")
    parser.add_argument("--rows", help="only these rows of the plan, as 0,1")
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    subckts = read_netlists()
    params = {k: float(v) for k, v in (s.split("=") for s in args.set)}
    rows = [int(k) for k in args.rows.split(",")] if args.rows else None
    built = block(layout, subckts, args.cell, params, {}, rows=rows, top=True)
    built.cell.name = args.cell
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    if args.png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(args.gds, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.png, 900, 900)


if __name__ == "__main__":
    main()
