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


# ----------------------------------------------------------------------------
# Pair current ratio
# ----------------------------------------------------------------------------

GENERIC_POLY = "sky130_fd_pr__res_generic_po"


def poly_strips(words):
    """(node a, node b, w, l, copies) of one generic poly instance, as written by hand or by Magic."""
    plain = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    try:
        w, l = float(values["w"]), float(values["l"])
        copies = int(float(values.get("m", 1)))
    except (KeyError, ValueError):
        raise NetlistError(f"generic poly strip without a readable w, l or m: {' '.join(words)}") from None
    if len(plain) != 3:
        raise NetlistError(f"generic poly strip without two nodes: {' '.join(words)}")
    return plain[0], plain[1], w, l, copies


def pair_ratio(subcircuits, cell, sense="cs", target="target", ground="vss"):
    """(unit, parallel, series): the unit strip (w, l) that R1 (sense to ground) and the loop's
    target (a chain from target to ground) share, and their counts. The pair's current is the
    bias unit times parallel times series only if every strip of both is that unit."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    strips = [poly_strips(words) for words in subcircuits[cell][1] if GENERIC_POLY in words]
    units = set()
    parallel = 0
    links = {}
    for a, b, w, l, copies in strips:
        if {a, b} == {sense, ground}:
            parallel += copies
            units.add((w, l))
        elif a == b:
            continue
        else:
            if copies != 1:
                raise NetlistError(f"a target strip from {a} to {b} has {copies} copies")
            for node, other in ((a, b), (b, a)):
                links.setdefault(node, []).append((other, (w, l)))
    if not parallel:
        raise NetlistError(f"no strip between {sense} and {ground} in {cell}")

    series, node, previous = 0, target, None
    while node != ground:
        onward = [(other, unit) for other, unit in links.get(node, []) if other != previous]
        if len(onward) != 1:
            raise NetlistError(f"the target chain of {cell} branches or ends at {node}")
        previous, (node, unit) = node, onward[0]
        units.add(unit)
        series += 1
    if len(units) != 1:
        raise NetlistError(f"R1 and the target of {cell} are drawn from {len(units)} different strips")
    return units.pop(), parallel, series


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="Print the pair current ratio that a netlist draws.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        (w, l), parallel, series = pair_ratio(read_files([args.netlist]), args.cell.lower())
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pair_ratio = {parallel * series} (unit w {w:g} l {l:g}, {parallel} in parallel, {series} in series)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
