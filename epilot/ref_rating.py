# ----------------------------------------------------------------------------
# ref_rating.py    Highest reference power within the device ratings
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from epilot import held_code

CORNERS = held_code.CORNERS
ROWS = {"vstress": "vstress_v", "vstress5": "vstress5_v"}
RUN = re.compile(r"(?P<corner>\w+?)_ref_dbm_(?P<dbm>[-+]?\d+(?:\.\d+)?)")


class RatingError(Exception):
    pass


def ratings(config):
    """{figure: max} of the sign-off's device rating rows."""
    try:
        rows = tomllib.loads(Path(config).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RatingError(f"{config}: no spec rows to read: {error}") from None
    found = {}
    for row in rows:
        if row.get("name") in ROWS:
            if row.get("figure") != f"lock.{ROWS[row['name']]}" or "max" not in row:
                raise RatingError(f"{config}: row {row['name']} is not a maximum of lock.{ROWS[row['name']]}")
            found[ROWS[row["name"]]] = float(row["max"])
    if sorted(found) != sorted(ROWS.values()):
        raise RatingError(f"{config}: rows {', '.join(ROWS)} not both found")
    return found


def stresses(folders):
    """{dbm: {corner: {figure: value}}} of the lock runs below signoff sim folders."""
    table = {}
    for folder in folders:
        for name, found in held_code.runs(folder).items():
            match = RUN.fullmatch(name)
            if not match or match["corner"] not in CORNERS:
                raise RatingError(f"run {name} is of no known corner and reference power")
            dbm, corner = float(match["dbm"]), match["corner"]
            if corner in table.get(dbm, {}):
                raise RatingError(f"two runs at {corner} and {dbm:g} dBm")
            missing = [figure for figure in ROWS.values() if figure not in found]
            if missing:
                raise RatingError(f"run {name} printed no {', '.join(missing)}")
            table.setdefault(dbm, {})[corner] = {figure: found[figure] for figure in ROWS.values()}
    for dbm, corners in table.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise RatingError(f"no run at {', '.join(missing)} at {dbm:g} dBm")
    if not table:
        raise RatingError("no lock run found")
    return table


def highest_power(table, limits):
    """(dbm, {dbm: worst corner and figure over its limit or None}): the highest power at which
    every run at it and below stays within every limit, or None when the lowest power fails."""
    overs = {}
    for dbm in sorted(table):
        over = [(value - limits[figure], corner, figure) for corner, found in table[dbm].items()
                for figure, value in found.items() if value > limits[figure]]
        overs[dbm] = max(over) if over else None
    highest = None
    for dbm in sorted(table):
        if overs[dbm] is not None:
            break
        highest = dbm
    return highest, overs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest reference power at which every device keeps its rating.")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim folders of lock runs at several ref_dbm")
    parser.add_argument("--config", default="signoff/epilot.toml")
    args = parser.parse_args(argv)
    try:
        limits = ratings(args.config)
        table = stresses(args.folders)
        highest, overs = highest_power(table, limits)
    except (RatingError, held_code.HeldCodeError) as error:
        print(f"error: reference rating: {error}", file=sys.stderr)
        return 1
    for dbm in sorted(table):
        worst = {figure: max(table[dbm].items(), key=lambda item: item[1][figure]) for figure in limits}
        text = ", ".join(f"{figure} {found[figure]:.6g} at {corner}" for figure, (corner, found) in worst.items())
        verdict = "within" if overs[dbm] is None else f"{overs[dbm][2]} {overs[dbm][0]:.3g} over at {overs[dbm][1]}"
        print(f"{dbm:+g} dBm: {text}; {verdict}")
    if highest is None:
        print("error: reference rating: the lowest power tried already exceeds a rating", file=sys.stderr)
        return 1
    if highest == max(table):
        print("# every power tried keeps the ratings, so the limit lies higher", file=sys.stderr)
    print(f"ref_max_dbm = {highest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
