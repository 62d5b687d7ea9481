# ----------------------------------------------------------------------------
# netlist.py    Subcircuit reader and device walk for stress checks
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str


def read_subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in the text, names in lower case."""
    lines, found, current = [], {}, None
    for raw in text.split("\n"):
        line = re.sub(r"\s+\$.*|;.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0][0] == "x":
            found[current][1].append(words)
    if current:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def read_files(paths):
    return read_subcircuits("\n".join(Path(path).read_text() for path in paths))


def devices(subcircuits, top, instance, nets):
    """Every kit MOS below one instance of top, with its nodes named as ngspice names vectors."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance} gives {len(nets)} nets to {top}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nets))

    def name(net):
        if net in ("0", "gnd"):
            return "0"
        return mapping.get(net, f"{instance}.{net}")

    found = []
    for words in body:
        plain = [word for word in words[1:] if "=" not in word]
        model, nodes = plain[-1], plain[:-1]
        path = f"{instance}.{words[0]}"
        if THIN.match(model) or THICK.match(model):
            found.append(Device(path, model, name(nodes[0]), name(nodes[1]), name(nodes[2])))
        elif model in subcircuits:
            found += devices(subcircuits, model, path, [name(node) for node in nodes])
    return found
