# ----------------------------------------------------------------------------
# flow_bench.py    Stock OpenROAD flow and final timing of the counter
# ----------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 25
STA_MINUTES = 5

# Tag of each report line, and the exact form of its rest
WORST_SLACK = ("worst slack", r" (min|max) (\S+)")
ROUTE_VIOLATIONS = ("[INFO DRT-0199]", r"\s+Number of violations = (\S+?)\.")
ANTENNA_NETS = ("[INFO ANT-0002]", r" Found (\S+) net violations\.")
UNROUTED_NETS = ("Unrouted nets:", r" (\S+)")
CELL_ROW = re.compile(r"^  (\S.*?)\s{2,}(\S+)\s+(\S+)\s*$")
PROBLEM = re.compile(r"^\s*(\[(ERROR|WARNING) [A-Z]+-\d+\]|Error:)")

# Physical-only rows of report_cell_usage, left out of the cell count
PHYSICAL_ROWS = ("Fill cell", "Tap cell")


class FlowError(Exception):
    pass


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}: no constrained path")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} reads {text!r}, not a count")
    return int(text)


def _lines(form, text, what):
    """Fields of every line that starts with the form's tag. A tagged line of another form fails."""
    tag, rest = form
    found = []
    for row in text.splitlines():
        if row.startswith(tag):
            match = re.fullmatch(rest, row[len(tag):].rstrip())
            if not match:
                raise FlowError(f"unreadable line of {what}: {row.strip()!r}")
            found.append(match.groups())
    return found


def _one(form, text, what):
    found = _lines(form, text, what)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {what}, expected one")
    return found[0]


def worst_slacks(text):
    """Setup and hold slack (ns) of one report_worst_slack -max and one -min."""
    found = _lines(WORST_SLACK, text, "worst slack")
    kinds = [kind for kind, _ in found]
    if sorted(kinds) != ["max", "min"]:
        raise FlowError(f"worst slack lines {kinds}, expected one max and one min")
    values = dict(found)
    return _number(values["max"], "setup slack"), _number(values["min"], "hold slack")


def route_violations(text):
    """DRC violations left by the last detailed routing pass of a route log."""
    found = _lines(ROUTE_VIOLATIONS, text, "routing violations")
    if not found:
        raise FlowError("no count of routing violations in the route log")
    return _count(found[-1][0], "routing violations")


def antenna_violations(text):
    """Nets that break the antenna rule, from one check_antennas."""
    return _count(_one(ANTENNA_NETS, text, "antenna net violations")[0], "antenna violations")


def unrouted_nets(text):
    return _count(_one(UNROUTED_NETS, text, "unrouted nets")[0], "unrouted nets")


def cell_count(text):
    """Instances in report_cell_usage, fill and tap cells left out."""
    lines = text.splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("no cell type report") from None
    rows = {}
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = _count(match.group(2), f"cells of type {match.group(1)}")
        _number(match.group(3), f"area of {match.group(1)}")
    if "Total" not in rows:
        raise FlowError("cell type report has no total")
    parts = sum(count for name, count in rows.items() if name != "Total")
    if parts != rows["Total"]:
        raise FlowError(f"cell types add up to {parts}, the total reads {rows['Total']}")
    return rows["Total"] - sum(rows.get(name, 0) for name in PHYSICAL_ROWS)


def make_variables(text, names):
    """Values of make's print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def problems(text):
    """Error and warning lines of a tool log."""
    return [line.strip() for line in text.splitlines() if PROBLEM.match(line)]


def worst(values):
    """Least of the corners' values, with the corner that gave it."""
    if not values:
        raise FlowError("no corner timed")
    corner = min(values, key=values.get)
    return values[corner], corner


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def environment(**extra):
    values = dict(os.environ, TMPDIR="/tmp", **extra)
    # abc in yosys hangs without a usable terminal type
    if values.get("TERM", "dumb") == "dumb":
        values["TERM"] = "xterm"
    return values


def run(command, log, minutes, cwd, env):
    try:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=minutes * 60)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran longer than {minutes} minutes, log in {log}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise FlowError(f"{command[0]} exited with {done.returncode}, log in {log}: {tail}")
    return done.stdout


def openroad(script, log, env):
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, STA_MINUTES, log.parent, env)
    found = problems(text)
    if found:
        raise FlowError(f"{log}: {found[0]}")
    return text


def work_folder():
    scratch = os.environ.get("SIGNOFF_DIR")
    return (Path(scratch) if scratch else ROOT / "build") / "flow"


def main():
    started = time.monotonic()
    try:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise FlowError("FLOW_HOME is not set")
        work = work_folder().resolve()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        make = ["make", "-f", str(Path(home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
        env = environment()

        # Flow
        names = ["RESULTS_DIR", "LOG_DIR", "SDC_FILE"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        printed = run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", 1, work, env)
        variables = make_variables(printed, names)
        say(f"flow in {work}")
        run(make, work / "make.log", FLOW_MINUTES, work, env)

        results, logs = Path(variables["RESULTS_DIR"]), Path(variables["LOG_DIR"])
        odb, spef, route_log = results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"
        for path in (odb, spef, route_log):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        # Timing, one corner a session
        setup, hold, cells = {}, {}, None
        for corner in CORNERS:
            text = openroad(FLOW / "final_sta.tcl", work / f"sta_{corner}.log",
                            environment(CORNER_LIB_FILES=variables[f"{corner.upper()}_LIB_FILES"],
                                        FINAL_ODB=str(odb), FINAL_SPEF=str(spef),
                                        SDC_FILE=variables["SDC_FILE"]))
            setup[corner], hold[corner] = worst_slacks(text)
            count = cell_count(text)
            if cells is not None and count != cells:
                raise FlowError(f"{count} cells at {corner}, {cells} at {CORNERS[0]}")
            cells = count

        # Routing
        text = openroad(FLOW / "final_route.tcl", work / "route_check.log", environment(FINAL_ODB=str(odb)))
        drc = route_violations(route_log.read_text(errors="replace"))
        antennas = antenna_violations(text)
        unrouted = unrouted_nets(text)
    except (FlowError, OSError) as error:
        print(f"error: flow bench failed: {error}", file=sys.stderr)
        return 1

    (setup_slack, setup_corner), (hold_slack, hold_corner) = worst(setup), worst(hold)
    say(f"setup binds at {setup_corner}, hold at {hold_corner}")
    for corner in CORNERS:
        figure(f"setup_slack_{corner}_ns", setup[corner])
        figure(f"hold_slack_{corner}_ns", hold[corner])
    figure("setup_slack_ns", setup_slack)
    figure("hold_slack_ns", hold_slack)
    figure("drc_violations", drc)
    figure("antenna_violations", antennas)
    figure("unrouted_nets", unrouted)
    figure("violations", drc + antennas + unrouted)
    figure("cells", cells)
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", tools.ru_utime + tools.ru_stime)
    figure("wall_s", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
