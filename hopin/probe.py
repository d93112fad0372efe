"""A loop broken inside a flat netlist, such as the drawn core's extraction."""

import re


class ProbeError(ValueError):
    """A netlist in which the loop cannot be broken as asked."""


def subckt(text, name):
    """Lines of subcircuit name, continuation lines joined, from .subckt to .ends."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if found is not None:
                raise ProbeError(f"subcircuit {name} is defined twice")
            found = index
    if found is None:
        raise ProbeError(f"no subcircuit {name}")
    for index in range(found + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return lines[found:index + 1]
    raise ProbeError(f"subcircuit {name} has no .ends")


def pins(words):
    """Indices of the net tokens of an instance line: every plain word up to the model."""
    plain = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if len(plain) < 2:
        raise ProbeError(f"cannot read the nets of {words[0]}")
    return plain[:-1]


def is_mos(words):
    return re.search(r"[np]fet", words[pins(words)[-1] + 1].lower()) is not None


def break_net(lines, net, anchors, gates, name):
    """Subcircuit name with net split: the pins on net of every device that touches one of
    anchors move to net_drive, gates too where gates is true; net and net_drive become the
    last two ports."""
    anchors = set(anchors)
    moved = kept = 0
    result = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            result.append(line)
            if words and words[0][0].lower() in "crl" and net in words[1:3]:
                kept += 1
            continue
        indices = pins(words)
        nets = [words[index] for index in indices]
        if anchors.intersection(nets):
            for position, index in enumerate(indices):
                if words[index] != net:
                    continue
                if position == 1 and is_mos(words) and not gates:
                    kept += 1
                    continue
                words[index] = net + "_drive"
                moved += 1
        else:
            kept += nets.count(net)
        result.append(" ".join(words))
    if moved == 0:
        raise ProbeError(f"no device that touches {', '.join(sorted(anchors))} has a pin on {net}")
    if kept == 0:
        raise ProbeError(f"nothing is left on the load side of {net}")
    header = lines[0].split()
    ports = header[2:]
    for port in (net, net + "_drive"):
        if port in ports:
            raise ProbeError(f"{port} is already a port")
        ports.append(port)
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + result + [f".ends {name}"])
