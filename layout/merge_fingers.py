#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    Merge extracted MOS fingers into whole devices
# ----------------------------------------------------------------------------

# Magic extracts a device per gate finger, which makes the macro's transient
# several times slower. Fingers with the same model, length, gate, bulk and
# channel nets are one device of the schematic, so they are merged into one
# instance with their widths, junction areas and perimeters summed and nf
# counted. Every capacitor and resistor is kept as extracted.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
SUMMED = ("w", "ad", "as", "pd", "ps", "nf")
KNOWN = set(SUMMED) | {"l"}


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a MOS line, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or not MOS.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        found = PARAMETER.match(word)
        if not found:
            raise MergeError(f"unreadable parameter {word!r} in: {line}")
        name, value = found.group(1).lower(), float(found.group(2))
        if name not in KNOWN:
            raise MergeError(f"parameter {name} can't be merged, in: {line}")
        values[name] = value
    if "w" not in values or "l" not in values:
        raise MergeError(f"a device without w and l: {line}")
    values.setdefault("nf", 1.0)
    return words[0], words[1], words[2], words[3], words[4], words[5], values


def merge(text):
    """The netlist text with every group of parallel fingers merged into one instance."""
    lines = logical_lines(text)
    groups, order, rest = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            rest.append(line)
            continue
        name, drain, gate, source, bulk, model, values = device
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model.lower(), drain, gate, source, bulk, round(values["l"], 6))
        if key not in groups:
            groups[key] = (name, model, {parameter: 0.0 for parameter in SUMMED})
            order.append(key)
        for parameter in SUMMED:
            groups[key][2][parameter] += values.get(parameter, 0.0)
    if not any(line.lower().startswith(".subckt") for line in rest):
        raise MergeError("no .subckt in the netlist")
    merged = []
    for key in order:
        name, model, total = groups[key]
        drain, gate, source, bulk, length = key[1:]
        sizes = " ".join(f"{parameter}={total[parameter]:.6g}" for parameter in ("w", "ad", "as", "pd", "ps"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} l={length:.6g} nf={int(round(total['nf']))}")
    ends = [index for index, line in enumerate(rest) if line.lower().startswith(".ends")]
    if not ends:
        raise MergeError("no .ends in the netlist")
    ends = ends[0]
    return "\n".join(rest[:ends] + merged + rest[ends:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the MOS fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        result = merge(text)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
