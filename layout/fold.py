"""Fold the parallel fingers of an extracted netlist into one instance each.

Magic writes every finger of a drawn device as its own instance, so the drawn core
has about 1,150 transistors where the schematic has about 330 with m. Every
instance is a full BSIM4 evaluation at each time point, which made a calibration
on the extracted core about three times slower. Fingers with the same model, gate,
bulk, source and drain nets and the same w and l are folded into one instance with
m and the kit's mult, which scales the mismatch as the fingers' own draws would.
Junction areas and perimeters are summed per net and shared out again, so every
net keeps its junction. MIM units in parallel fold the same way with mf.

About a thousand of Magic's coupling capacitors are below 0.1 fF, together about 0.5%
of the core's wiring, and they cost a fifth of a run's time in ngspice. Each is moved
to ground at both of its nets, summed into one capacitor a net, so every net keeps its
whole capacitance. Larger couplings, capacitors to ground and resistors are copied as
they are.
"""

import sys
from collections import OrderedDict

JUNCTIONS = ("ad", "as", "pd", "ps")
SMALL = 1e-16
GROUND = "vss"


class FoldError(ValueError):
    """A netlist line that the folder does not understand."""


def words_of(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            if line:
                lines.append([line])
            continue
        if line.startswith("+"):
            if not lines:
                raise FoldError("a continuation line opens the netlist")
            lines[-1].extend(line[1:].split())
            continue
        lines.append(line.split())
    return lines


def split(words):
    nets = [word for word in words[1:] if "=" not in word]
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return nets, params


def number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = value.lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise FoldError(f"not a number: {value}") from None


def fold(text):
    """Return the folded netlist text and the counts before and after."""
    out = []
    groups = OrderedDict()
    body = []
    lumped = OrderedDict()
    before = 0
    for words in words_of(text):
        head = words[0].lower()
        if head.startswith("*") or head.startswith("."):
            if head == ".ends":
                body.append(("groups", None))
            body.append(("line", " ".join(words)))
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise FoldError(f"{words[0]}: a capacitor needs two nets and a value")
            first, second, value = words[1], words[2], number(words[3])
            if value < SMALL and GROUND not in (first, second):
                for net in (first, second):
                    lumped[net] = lumped.get(net, 0.0) + value
                continue
            body.append(("line", " ".join(words)))
            continue
        if head.startswith("r"):
            body.append(("line", " ".join(words)))
            continue
        if not head.startswith("x"):
            raise FoldError(f"unexpected element {words[0]}")
        nets, params = split(words)
        if len(nets) < 3:
            raise FoldError(f"too few nets in {words[0]}")
        model = nets[-1].lower()
        before += 1
        if "fet" in model:
            if len(nets) != 5:
                raise FoldError(f"{words[0]}: a transistor needs four nets")
            drain, gate, source, bulk = nets[:4]
            for key in ("w", "l"):
                if key not in params:
                    raise FoldError(f"{words[0]} has no {key}")
            if "m" in params or "mult" in params:
                raise FoldError(f"{words[0]} is already folded")
            flipped = drain > source
            if flipped:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            key = ("fet", model, drain, gate, source, bulk, params["w"], params["l"])
            group = groups.setdefault(key, {"count": 0, "sum": dict.fromkeys(JUNCTIONS, 0.0),
                                            "name": words[0]})
            group["count"] += 1
            for name in JUNCTIONS:
                group["sum"][name] += number(params.get(name, "0"))
        elif "cap_mim" in model:
            if len(nets) != 3 or "mf" in params or "m" in params:
                raise FoldError(f"{words[0]}: unexpected MIM instance")
            key = ("mim", model, nets[0], nets[1], params.get("w"), params.get("l"))
            group = groups.setdefault(key, {"count": 0, "name": words[0]})
            group["count"] += 1
        else:
            body.append(("line", " ".join(words)))
    for kind, line in body:
        if kind == "line":
            out.append(line)
            continue
        for index, (net, value) in enumerate(lumped.items()):
            out.append(f"Clumped{index} {net} {GROUND} {value:.6g}")
        for key, group in groups.items():
            count = group["count"]
            if key[0] == "fet":
                _, model, drain, gate, source, bulk, width, length = key
                shares = " ".join(f"{name}={group['sum'][name] / count:.9g}" for name in JUNCTIONS)
                out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {shares} "
                           f"w={width} l={length} mult={count} m={count}")
            else:
                _, model, top, bottom, width, length = key
                out.append(f"{group['name']} {top} {bottom} {model} w={width} l={length} mf={count} m={count}")
    if not any(kind == "groups" for kind, _ in body):
        raise FoldError("no .ends in the netlist")
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: fold.py EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        text = handle.read()
    folded, before, after = fold(text)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers folded by layout/fold.py\n")
        handle.write(folded)
    print(f"{before} devices folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
