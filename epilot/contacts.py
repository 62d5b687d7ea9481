# ----------------------------------------------------------------------------
# contacts.py    Licon resistance of generic poly resistors
# ----------------------------------------------------------------------------

# The kit's sky130_fd_pr__res_generic_po is a bare sheet resistance, and
# Magic extracts no resistance, so the licons at both ends of each strip are
# added here as the model's series parameter r. The resistance of one licon
# on poly is the corner's rcp1, which is written as a symbol so that it
# follows the corner at simulation time.

import argparse
import math
import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__res_generic_po"
COMMENT = re.compile(r"\s+\$.*|;.*")
ASSIGNMENT = re.compile(r"\s*=\s*")
PARAMETER = re.compile(r"^(\w+)=([^=\s]+)$")

# rcp1 of the typical corner, for the printed figures only
TYPICAL_RCP1 = 145.28

# ----------------------------------------------------------------------------
# Licon row of Magic's generator
# ----------------------------------------------------------------------------

# sky130::sky130_fd_pr__res_generic_po_draw fills a row w - 0.16 um long with
# 0.17 um licons 0.17 um apart and no border, after rounding the width up to
# 0.01 um. Counted in its GDS (66/44) at w = 0.33, 0.5, 0.66, 0.67, 1, 1.005,
# 1.34, 1.35, 2, 2.5, 3.04, 3.05, 5, 7.5, 10, 10.18, 10.19 and 20 um.
MIN_WIDTH_NM = 330
GRID_NM      = 10
SURROUND_NM  = 80
CUT_NM       = 170
SPACE_NM     = 170


class ContactError(Exception):
    pass


def licons(width):
    """Licons at each end of a generic poly strip of width um, as Magic's generator draws it."""
    nanometres = width * 1000
    if abs(nanometres - round(nanometres / 5) * 5) > 1e-6:
        raise ContactError(f"width {width:g} um is off the 0.005 um grid")
    nanometres = round(nanometres)
    if nanometres < MIN_WIDTH_NM:
        raise ContactError(f"width {width:g} um is under the kit's 0.33 um")
    drawn = math.ceil(nanometres / GRID_NM) * GRID_NM
    return (drawn - 2 * SURROUND_NM + SPACE_NM) // (CUT_NM + SPACE_NM)


def contact_ohm(w, rcp1, mult=1):
    """Series resistance of the licons at both ends of one instance with mult strips in parallel."""
    return 2 * rcp1 / licons(w) / mult


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def statements(lines):
    """[[line index, ...]] of every statement, continuations included, comment lines left out."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise ContactError(f"line {index + 1}: a continuation line opens the netlist")
            found[-1].append(index)
        else:
            found.append([index])
    return found


def split(lines, indexes):
    """(words, inline comments) of one statement."""
    words, comments = [], []
    for index in indexes:
        line = lines[index].strip()
        if line.startswith("+"):
            line = line[1:]
        comment = COMMENT.search(line)
        if comment:
            comments.append(comment.group(0).strip())
            line = line[:comment.start()]
        words += ASSIGNMENT.sub("=", line).split()
    return words, comments


def read_resistor(words, where):
    """(name, nodes, parameter words, width, multiplier) of a generic poly instance."""
    index = next(position for position, word in enumerate(words) if word.lower() == MODEL)
    nodes = words[1:index]
    if len(nodes) != 2:
        raise ContactError(f"{where}: {len(nodes)} nodes on a two-terminal resistor")
    values = {}
    for word in words[index + 1:]:
        found = PARAMETER.match(word)
        if not found:
            raise ContactError(f"{where}: unreadable parameter {word!r}")
        name = found.group(1).lower()
        if name in values:
            raise ContactError(f"{where}: parameter {name} is given twice")
        values[name] = found.group(2)
    if "r" in values:
        raise ContactError(f"{where}: the instance already has r={values['r']}")
    if "w" not in values:
        raise ContactError(f"{where}: no width")

    numbers = {}
    for name in ("w", "m", "mult"):
        if name in values:
            try:
                numbers[name] = float(values[name])
            except ValueError:
                raise ContactError(f"{where}: {name}={values[name]} is not a number") from None
            if not numbers[name] > 0:
                raise ContactError(f"{where}: {name}={values[name]} is not positive")

    # The project writes mult for the kit's mismatch and m for ngspice's copies, both alike.
    if "m" in numbers and "mult" in numbers and numbers["m"] != numbers["mult"]:
        raise ContactError(f"{where}: mult={values['mult']} and m={values['m']} disagree")
    multiplier = numbers.get("m", numbers.get("mult", 1.0))
    return words[0], nodes, words[index + 1:], numbers["w"], multiplier


# ----------------------------------------------------------------------------
# Contacts and series buses
# ----------------------------------------------------------------------------

def read_series(pairs):
    """{net: ohm} from NET=OHM words."""
    series = {}
    for pair in pairs:
        net, _, value = pair.partition("=")
        try:
            ohm = float(value)
        except ValueError:
            raise ContactError(f"--series {pair}: not NET=OHM") from None
        if not net or not ohm > 0:
            raise ContactError(f"--series {pair}: not NET=OHM with a positive resistance")
        if net.lower() in {name.lower() for name in series}:
            raise ContactError(f"--series {pair}: net {net} is given twice")
        series[net] = ohm
    return series


def add_contacts(text, series=None):
    """(netlist text with r on every generic poly instance, [(scope, name, width, licons,
    multiplier)]). Each net of series is moved off the resistors onto its own bus node."""
    series = series or {}
    lines = text.splitlines()
    groups = statements(lines)
    parsed = [split(lines, indexes) for indexes in groups]

    used = {word.lower() for words, _ in parsed for word in words}
    for net in series:
        for name in (f"{net}_bus", f"rbus_{net}"):
            if name.lower() in used:
                raise ContactError(f"{name} is already in the netlist")

    replaced, dropped, found = {}, set(), []
    scopes, bused, touched = [], set(), set()
    for indexes, (words, comments) in zip(groups, parsed):
        where = f"line {indexes[0] + 1}: {' '.join(words)}"
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise ContactError(f"{where}: a subcircuit without a name")
            scopes.append((indexes[0], words[1]))
            continue
        if keyword == ".ends":
            if not scopes:
                raise ContactError(f"{where}: .ends without .subckt")
            scopes.pop()
            continue
        if not keyword.startswith("x") or not any(word.lower() == MODEL for word in words):
            continue

        name, nodes, parameters, width, multiplier = read_resistor(words, where)
        try:
            count = licons(width)
        except ContactError as error:
            raise ContactError(f"{where}: {error}") from None
        scope = scopes[-1] if scopes else (None, "")
        found.append((scope[1], name, width, count, multiplier))

        added = []
        for net, ohm in series.items():
            if net.lower() not in (node.lower() for node in nodes):
                continue
            nodes = [f"{net}_bus" if node.lower() == net.lower() else node for node in nodes]
            touched.add(net)
            if (scope, net) not in bused:
                bused.add((scope, net))
                added.append(f"rbus_{net} {net} {net}_bus {ohm:g}")

        line = " ".join([name, *nodes, words[len(nodes) + 1], *parameters, f"r={{2*rcp1/{count}}}"])
        if comments:
            line += "  " + " ".join(comments)
        replaced[indexes[0]] = [line, *added]
        dropped.update(indexes[1:])

    if scopes:
        raise ContactError(f"subcircuit {scopes[-1][1]} has no .ends")
    if not found:
        raise ContactError(f"no {MODEL} in the netlist")
    missing = [net for net in series if net not in touched]
    if missing:
        raise ContactError(f"no generic poly resistor touches {', '.join(missing)}")

    result = []
    for index, line in enumerate(lines):
        if index in replaced:
            result += replaced[index]
        elif index not in dropped:
            result.append(line)
    return "\n".join(result) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the licon resistance to every generic poly resistor.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--series", action="append", default=[], metavar="NET=OHM",
                        help="metal between NET and its resistors, as one resistor to a new node NET_bus")
    args = parser.parse_args(argv)
    try:
        series = read_series(args.series)
        text, found = add_contacts(args.netlist.read_text(), series)
    except (OSError, UnicodeDecodeError, ContactError) as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # The input is an included netlist, not a deck, so its first line is a statement and this
    # comment goes above it rather than in its place.
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* Written by epilot/contacts.py from {args.netlist}\n" + text)
    for scope, name, width, count, multiplier in found:
        ohm = contact_ohm(width, TYPICAL_RCP1, multiplier)
        print(f"{scope or 'top'}.{name}: w={width:g}, {count} licons an end, m={multiplier:g}, "
              f"{ohm:.2f} ohm at tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
