#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mim_overlap.py    Excess MIM plate capacitance in Magic's extraction
# ----------------------------------------------------------------------------

# Magic's sky130A extraction counts the metal 4 plate of every cap_mim_m3_1
# as lying over metal 3, although the capacitor's own plate shields it, and
# adds that overlap between the two plates on top of the device.

import argparse
import re
import subprocess
import sys
from pathlib import Path

import gdstk

import coupling
import epilot_core as core
from coupling import NetlistError

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")

# A plate pair may hold up to this much less than its excess, for Magic's
# rounding, before the netlist is refused (fF)
TOLERANCE_FF = 0.01


def cap_name(width, length):
    return "cap_" + f"{width:g}x{length:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

def plate_coupling(text, top="top", bottom="bottom"):
    """Capacitance between the two plate nets of an isolated capacitor (fF)."""
    total = coupling.couplings(text)
    pair = frozenset((top, bottom))
    if pair not in total:
        raise NetlistError(f"no capacitance between {top} and {bottom}")
    return total[pair]


def isolated(name, size, folder):
    """Write a top cell holding one capacitor with labelled plates, and its schematic."""
    library = gdstk.read_gds(str(core.DEVICES / f"{name}.gds"))
    cap = [cell for cell in library.cells if cell.name == name][0]
    cell = gdstk.Cell(f"mim_{name}")
    cell.add(gdstk.Reference(cap))
    canvas = core.Canvas(cell)
    plate = core.top_plate(cap)
    canvas.label(core.M4, "top", (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)
    bottom = core.extent(cap, core.M3)
    canvas.label(core.M3, "bottom", bottom[0] + 0.3, (bottom[1] + bottom[3]) / 2)
    out = gdstk.Library(f"mim_{name}")
    out.add(cap, cell)
    out.write_gds(str(folder / f"mim_{name}.gds"))
    (folder / f"mim_{name}.spice").write_text(
        f"* mim_{name}\n.subckt mim_{name} top bottom\n"
        f"xc top bottom {MIM} w={size['w']:g} l={size['l']:g}\n.ends mim_{name}\n")
    return f"mim_{name}"


def measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for instance, size in core.SIZES.items():
        if instance.startswith("xc"):
            sizes[cap_name(size["w"], size["l"])] = size
    for name in sizes:
        if not (core.DEVICES / f"{name}.gds").exists():
            raise NetlistError(f"{name}.gds is missing: build the core's GDS first")
    cells = [isolated(name, size, folder) for name, size in sizes.items()]

    relative = folder.resolve().relative_to(ROOT)
    config = folder / "mim_overlap.toml"
    config.write_text(f'kind = "analog"\nkit  = "sky130"\n\n[library]\n'
                      f'cells     = [{", ".join(chr(34) + cell + chr(34) for cell in cells)}]\n'
                      f'layout    = "{relative}/{{cell}}.gds"\n'
                      f'schematic = "{relative}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(config.resolve().relative_to(ROOT)), *cells],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise NetlistError(f"signoff extract failed:\n{run.stdout}{run.stderr}")

    excess = {}
    for name, cell in zip(sizes, cells):
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        excess[name] = plate_coupling(path.read_text())
    return excess


# ----------------------------------------------------------------------------
# Remove
# ----------------------------------------------------------------------------

def read_excess(text):
    """{capacitor name: excess in fF} from lines "name = number"."""
    excess = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = LINE.match(line.strip())
        if not found:
            raise NetlistError(f"line {number} is not 'name = number': {line}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise NetlistError(f"line {number} has no number: {line}") from None
        if value < 0:
            raise NetlistError(f"line {number} has a negative excess: {line}")
        excess[found.group(1)] = value
    if not excess:
        raise NetlistError("no excess figures")
    return excess


def mim(line):
    """(nets, name) of a cap_mim_m3_1 line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 4 or words[3].lower() != MIM:
        return None
    values = {}
    for word in words[4:]:
        found = PARAMETER.match(word)
        if not found:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        values[found.group(1).lower()] = float(found.group(2))
    if "w" not in values or "l" not in values:
        raise NetlistError(f"a capacitor without w and l: {line}")
    if words[1] == words[2]:
        raise NetlistError(f"a capacitor with both plates on one net: {line}")
    return frozenset(words[1:3]), cap_name(values["w"], values["l"])


def remove(text, excess):
    """The netlist with each capacitor's excess taken off the capacitance between its plates."""
    lines = coupling.logical_lines(text)
    coupling.check_subcircuit(lines)

    owed = {}
    for line in lines:
        found = mim(line)
        if found:
            nets, name = found
            if name not in excess:
                raise NetlistError(f"no excess figure for {name}")
            owed[nets] = owed.get(nets, 0.0) + excess[name]
    if not owed:
        raise NetlistError(f"no {MIM} in the netlist")

    # take the excess off the largest capacitors of each plate pair first
    values = {}
    for index, line in enumerate(lines):
        found = coupling.capacitor(line)
        if found and frozenset(found[1:3]) in owed:
            values[index] = found[3] * 1e15
    for nets, amount in owed.items():
        held = sorted((index for index in values if frozenset(lines[index].split()[1:3]) == nets),
                      key=lambda index: -values[index])
        available = sum(values[index] for index in held)
        if available < amount - TOLERANCE_FF:
            raise NetlistError(f"{' and '.join(sorted(nets))} hold {available:.3f} fF, "
                               f"less than the {amount:.3f} fF of excess")
        for index in held:
            taken = min(values[index], amount)
            values[index] -= taken
            amount -= taken

    out = [lines[0], f"* Magic's MIM plate overlap removed from {len(owed)} plate pairs"]
    for index, line in enumerate(lines[1:], 1):
        if index not in values:
            out.append(line)
        elif values[index] > 1e-6:
            name, first, second, _ = line.split()
            out.append(f"{name} {first} {second} {values[index] * 1e-15:.6g}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure or remove Magic's excess MIM plate capacitance.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("measure", help="extract each capacitor size alone and write its excess")
    command.add_argument("folder", type=Path)
    command = commands.add_parser("remove", help="write a netlist without the excess")
    command.add_argument("netlist", type=Path)
    command.add_argument("excess", type=Path)
    command.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "measure":
            lines = [f"{name} = {value:.3f}" for name, value in measure(args.folder).items()]
            (args.folder / "excess.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(lines))
        else:
            result = remove(args.netlist.read_text(), read_excess(args.excess.read_text()))
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(result)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
