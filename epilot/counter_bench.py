# ----------------------------------------------------------------------------
# counter_bench.py    Icarus testbenches of the test-mode counter
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MINUTES = 4

TESTBENCHES = {
    "epilot_counter_tb":       ["epilot_counter.sv", "tb/epilot_counter_model.sv", "tb/epilot_counter_tb.sv"],
    "epilot_counter_reset_tb": ["epilot_counter.sv", "tb/epilot_counter_reset_tb.sv"],
}

PLAN = re.compile(r"plan = (\d+)")
CHECK = re.compile(r"(PASS|FAIL) (\S+):( .*)?")
TOTAL = re.compile(r"failures = (\d+)")


class CounterBenchError(Exception):
    pass


@dataclass
class Tally:
    planned: int
    passed: int
    failing: list

    @property
    def failed(self):
        return len(self.failing)

    @property
    def reported(self):
        return self.passed + self.failed

    @property
    def missing(self):
        return self.planned - self.reported

    @property
    def failures(self):
        return self.failed + self.missing


# ----------------------------------------------------------------------------
# Output of one testbench
# ----------------------------------------------------------------------------

def parse(text, name="testbench"):
    """Tally of one testbench's output. Raises on any line outside its grammar."""
    planned = total = None
    names = set()
    passed = 0
    failing = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        where = f"{name}:{number}"
        if not line or line.startswith("# "):
            continue
        if total is not None:
            raise CounterBenchError(f"{where}: output after the failures line: {line!r}")
        if match := PLAN.fullmatch(line):
            if planned is not None:
                raise CounterBenchError(f"{where}: a second plan line")
            planned = int(match[1])
        elif match := CHECK.fullmatch(line):
            if planned is None:
                raise CounterBenchError(f"{where}: a check before the plan line")
            if match[2] in names:
                raise CounterBenchError(f"{where}: check {match[2]} reported twice")
            names.add(match[2])
            if match[1] == "PASS":
                passed += 1
            else:
                failing.append(line)
        elif match := TOTAL.fullmatch(line):
            total = int(match[1])
        else:
            raise CounterBenchError(f"{where}: cannot read {line!r}")
    if planned is None:
        raise CounterBenchError(f"{name}: no plan line")
    if planned == 0:
        raise CounterBenchError(f"{name}: no checks planned")
    if total is None:
        raise CounterBenchError(f"{name}: no failures line")
    if total != len(failing):
        raise CounterBenchError(f"{name}: failures = {total} but {len(failing)} checks failed")
    if passed + len(failing) > planned:
        raise CounterBenchError(f"{name}: {passed + len(failing)} checks reported, {planned} planned")
    return Tally(planned, passed, failing)


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def call(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise CounterBenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CounterBenchError(f"{what} ran longer than {MINUTES} minutes") from None
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise CounterBenchError(f"{what} exited with {done.returncode}: {lines[-1] if lines else 'no output'}")
    return done


def simulate(top, sources, folder):
    """Compile and run one testbench in folder. Returns its standard output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise CounterBenchError(f"no source {source}")
    image = folder / f"{top}.vvp"
    built = call(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(source) for source in sources],
                 folder, f"iverilog of {top}")
    if built.stderr.strip():
        print(built.stderr.rstrip(), file=sys.stderr)
    ran = call(["vvp", "-n", str(image)], folder, f"vvp of {top}")
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.stderr.strip():
        raise CounterBenchError(f"vvp of {top} wrote to stderr: {ran.stderr.strip().splitlines()[0]}")
    return ran.stdout


def run(folder, root=ROOT):
    """Tally of every testbench, by name."""
    tallies = {}
    for top, sources in TESTBENCHES.items():
        text = simulate(top, [Path(root, "rtl", source) for source in sources], folder)
        tallies[top] = parse(text, top)
    return tallies


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter")
    try:
        tallies = run(folder)
    except CounterBenchError as error:
        print(f"error: counter bench failed: {error}", file=sys.stderr)
        return 1
    for top, tally in tallies.items():
        for line in tally.failing:
            print(f"# {top}: {line}", file=sys.stderr)
        print(f"# {top}: {tally.passed} passed, {tally.failed} failed, {tally.missing} did not report",
              file=sys.stderr)
    print(f"failures = {sum(tally.failures for tally in tallies.values())}")
    print(f"checks = {sum(tally.reported for tally in tallies.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
