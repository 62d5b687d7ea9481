# ----------------------------------------------------------------------------
# held_code.py    Tester's code held over supply and temperature
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTREMES = {"vdd": "1.62,1.98", "temp": "0,70"}
FIGURES = ("code", "f_free_mhz", "locked_2400", "locked_2484", "vout_mv", "hrr_worst_dbc")
NUMBER = re.compile(r"(?m)^(\w+) = (\S+)$")


class HeldCodeError(Exception):
    pass


def figures(text):
    """{name: value} of the lines 'name = number'; a name printed twice or a value that is not a
    number fails."""
    found = {}
    for name, value in NUMBER.findall(text):
        if name in found:
            raise HeldCodeError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise HeldCodeError(f"{name} reads {value!r}, not a number") from None
    return found


def runs(folder):
    """{run name: figures} of every lock run below a signoff sim folder."""
    logs = sorted(Path(folder).glob("spec/lock/*/command.log"))
    if not logs:
        raise HeldCodeError(f"no lock run under {folder}")
    return {log.parent.name: figures(log.read_text()) for log in logs}


def tester_codes(folder):
    """{corner: code} that the lock bench chose at each corner, one run a corner."""
    codes = {}
    for name, found in runs(folder).items():
        corner = next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), None)
        if corner is None:
            raise HeldCodeError(f"run {name} is of no known corner")
        if corner in codes:
            raise HeldCodeError(f"two runs at {corner}")
        if "code" not in found:
            raise HeldCodeError(f"run {name} printed no code")
        codes[corner] = int(found["code"])
    missing = [corner for corner in CORNERS if corner not in codes]
    if missing:
        raise HeldCodeError(f"no code at {', '.join(missing)}")
    return codes


def simulate(arguments):
    """Run signoff sim. Its exit code 1 means that a row missed, which this record reports from the
    figures; any other failure stops it."""
    print("#", " ".join(arguments), file=sys.stderr, flush=True)
    done = subprocess.run(arguments)
    if done.returncode == 1:
        print("# a row missed at these conditions; the figures below show which", file=sys.stderr, flush=True)
    elif done.returncode != 0:
        raise HeldCodeError(f"{arguments[0]} ended with exit code {done.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold each corner's code from 1.8 V and 27 C over the extremes.")
    parser.add_argument("--config", default="signoff/epilot.toml")
    parser.add_argument("--out", default="build/crossings/held")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        search = out / "search"
        simulate(["signoff", "sim", args.config, "lock", "--corner", ",".join(CORNERS), "--samples", "0",
                  "--at", "ref_dbm=0", "--at", "vdd=1.8", "--at", "temp=27", "--out", str(search)])
        codes = tester_codes(search)
        for corner, code in codes.items():
            simulate(["signoff", "sim", args.config, "lock", "--corner", corner, "--samples", "0",
                      "--at", "ref_dbm=0", "--at", f"code={code}", "--at", f"vdd={EXTREMES['vdd']}", "--at", f"temp={EXTREMES['temp']}",
                      "--out", str(out / corner)])
        for corner, code in codes.items():
            print(f"{corner}: code {code} chosen at 1.8 V and 27 C")
            for name, found in runs(out / corner).items():
                missing = [figure for figure in FIGURES if figure not in found]
                if missing:
                    raise HeldCodeError(f"run {name} printed no {', '.join(missing)}")
                print(f"{name}: " + ", ".join(f"{figure} {found[figure]:g}" for figure in FIGURES))
    except HeldCodeError as error:
        print(f"error: held code: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
