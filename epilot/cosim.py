# ----------------------------------------------------------------------------
# cosim.py    Test-mode counter inside an ngspice transient
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "epilot_counter.sv"
MODULE = "epilot_counter"
PROGRAM = "epilot_counter.vvp"
COUNT_BITS = 24
WINDOW_BITS = 16

# ----------------------------------------------------------------------------
# Bridges and sources
# ----------------------------------------------------------------------------

INPUT_DELAY = 1e-12         # adc_bridge, both edges
OUTPUT_DELAY = 10e-12       # d_cosim
OUTPUT_EDGE = 50e-12        # dac_bridge ramps
SOURCE_EDGE = 100e-12       # tclk, start and rst_n

# Logic levels read back from the dac_bridge outputs, as shares of vdd
LOW_LEVEL = 0.25
HIGH_LEVEL = 0.75
RAIL_MARGIN = 0.1

SAVES = [f"v(count{bit})" for bit in range(COUNT_BITS)] + ["v(done)"]

# ngspice keeps running after these, with the counter's outputs stuck at zero
# or bits wired to the wrong ports, so a log that holds one fails the run.
LOG_FAULTS = re.compile(r"d_cosim failed|Cannot open shared library|no entry function|Icarus shim failed|"
                        r"mismatched XSPICE/co-simulator|time reversal|Event queue overflow|"
                        r"Unable to open input file", re.I)


class CosimError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    count: int
    done: int
    rose: float


# ----------------------------------------------------------------------------
# Compilation
# ----------------------------------------------------------------------------

def settle_cycles(source=SOURCE):
    """SETTLE of the counter, as its RTL sets it."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise CosimError(f"cannot read {source}: {error}") from None
    found = re.search(r"parameter\s+(?:int\s+)?SETTLE\s*=\s*(\d+)", text)
    if not found:
        raise CosimError(f"{source} sets no SETTLE")
    return int(found.group(1))


def compile_counter(folder, source=SOURCE):
    """The counter compiled by iverilog into folder, for d_cosim's ivlng. Returns the program's path."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise CosimError("iverilog is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    program.unlink(missing_ok=True)
    done = subprocess.run([iverilog, "-g2012", "-s", MODULE, "-o", str(program), str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise CosimError(f"iverilog failed on {source}: " + (message[0] if message else f"exit code {done.returncode}"))
    return program


# ----------------------------------------------------------------------------
# Time plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    tclk_hz: float
    window: int
    settle: int
    start_edge: int

    @property
    def period(self):
        return 1 / self.tclk_hz

    def edge(self, index):
        """Time of rising edge index of tclk, the first at half a period."""
        return (index + 0.5) * self.period

    @property
    def reset(self):
        return self.period / 20, self.period / 4

    @property
    def start(self):
        return self.edge(self.start_edge) - self.period / 2

    @property
    def opened(self):
        return self.edge(self.start_edge + 1)

    @property
    def closed(self):
        return self.edge(self.start_edge + 1 + self.window)

    @property
    def done(self):
        return self.edge(self.start_edge + 1 + self.window + self.settle)

    @property
    def stop(self):
        return self.done + self.period / 4


def plan(tclk_hz, window, opens=0.0, settle=None):
    """The earliest sequence whose gate opens at or after the time opens."""
    if not tclk_hz > 0:
        raise CosimError(f"tclk frequency {tclk_hz} is not positive")
    if not (isinstance(window, int) and 0 < window < 1 << WINDOW_BITS):
        raise CosimError(f"window {window!r} is not a whole number from 1 to {(1 << WINDOW_BITS) - 1}")
    settle = settle_cycles() if settle is None else settle
    # Reset leaves the clear register high until the first tclk edge, and
    # start is ignored while it is, so the second edge is the first to take it.
    start_edge = max(1, math.ceil(opens * tclk_hz - 1.5 - 1e-9))
    return Plan(float(tclk_hz), window, settle, start_edge)


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def lines(vdd, divout, schedule, folder):
    """Sources, bridges and the d_cosim instance of the counter, reading the analog node divout.
    The counter drives the analog nodes count0 to count23 and done, listed in SAVES. ngspice must
    run in folder, which holds the compiled counter."""
    # ngspice lowercases the model card's strings, so the program is named
    # from the run folder rather than by a full path that may hold capitals.
    # A program that ivlng cannot open can leave ngspice waiting for ever.
    program = Path(folder) / PROGRAM
    if not program.is_file():
        raise CosimError(f"no compiled counter at {program}")
    if not vdd > 0:
        raise CosimError(f"vdd {vdd} is not positive")
    period, edge = schedule.period, SOURCE_EDGE
    low, high = schedule.reset
    start = schedule.start
    window = [f"counter_{(schedule.window >> bit) & 1}" for bit in reversed(range(WINDOW_BITS))]
    count = [f"counter_q{bit}" for bit in reversed(range(COUNT_BITS))]
    inputs = ["counter_rst_n", "counter_tclk", "counter_divout", "counter_start"]
    return [
        "* Test-mode counter",
        f"vcounter_tclk  tclk  0  pulse(0 {vdd} {period / 2 - edge / 2:.6g} {edge} {edge} "
        f"{period / 2 - edge:.6g} {period:.6g})",
        f"vcounter_start start 0  pwl(0 0 {start - edge / 2:.6g} 0 {start + edge / 2:.6g} {vdd})",
        # rst_n falls after time zero. The shim sets the inputs before the
        # flip-flops wait on them, so a reset held from time zero is missed.
        f"vcounter_rst_n rst_n 0  pwl(0 {vdd} {low - edge / 2:.6g} {vdd} {low + edge / 2:.6g} 0 "
        f"{high - edge / 2:.6g} 0 {high + edge / 2:.6g} {vdd})",
        # One threshold for both levels: an edge through an unknown band reaches
        # the Verilog as 0-x-1, two posedges, which double-clocks every flip-flop.
        f"acounter_in [rst_n tclk {divout} start] [{' '.join(inputs)}] counter_in",
        f".model counter_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY})",
        "acounter_one counter_1 counter_one",
        ".model counter_one d_pullup(load=0)",
        "acounter_zero counter_0 counter_zero",
        ".model counter_zero d_pulldown(load=0)",
        # Ports in RTL order, each vector most significant bit first
        f"acounter [{' '.join(inputs + window)}]",
        f"+ [{' '.join(count)} counter_done] counter_rtl",
        f'.model counter_rtl d_cosim simulation="ivlng" sim_args=["{PROGRAM}"] delay={OUTPUT_DELAY}',
        f"acounter_out [{' '.join(reversed(count))} counter_done]",
        f"+ [{' '.join(name[2:-1] for name in SAVES)}] counter_out",
        f".model counter_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        f"t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})",
    ]


def check_log(text):
    """Raise on a d_cosim or Icarus fault that ngspice reports without stopping."""
    found = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if found:
        raise CosimError(f"counter co-simulation: {found[0]}")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def levels(name, values, vdd):
    """0 or 1 for each sample of a bridge output, -1 where it is neither."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise CosimError(f"{name} is not a finite series")
    outside = (values < -RAIL_MARGIN * vdd) | (values > (1 + RAIL_MARGIN) * vdd)
    if np.any(outside):
        raise CosimError(f"{name} reads {values[np.argmax(outside)]:.4g} V, off the 0 to {vdd} V rails")
    return np.where(values <= LOW_LEVEL * vdd, 0, np.where(values >= HIGH_LEVEL * vdd, 1, -1))


def read(data, vdd, schedule=None):
    """Final count and done of a run. done must rise within the record, between the planned time and
    the stop if a plan is given, and every bit must be a clean level at the last sample."""
    if not vdd > 0:
        raise CosimError(f"vdd {vdd} is not positive")
    missing = [name for name in ["time"] + SAVES if name not in data]
    if missing:
        raise CosimError(f"the record lacks {', '.join(missing)}")
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise CosimError("the record's time is not a finite series of two or more samples")
    for name in SAVES:
        if np.shape(data[name]) != time.shape:
            raise CosimError(f"{name} has {np.size(data[name])} samples for {len(time)} times")

    done = levels("v(done)", data["v(done)"], vdd)
    lows = np.flatnonzero(done == 0)
    highs = np.flatnonzero(done == 1)
    if not len(lows) or not len(highs) or highs[-1] < lows[0]:
        raise CosimError("done never rose")
    if done[-1] != 1:
        raise CosimError("done is not high at the end of the record")
    rose = float(time[highs[np.searchsorted(highs, lows[-1])]])
    if schedule is not None and not schedule.done <= rose <= schedule.stop:
        raise CosimError(f"done rose at {rose * 1e9:.3f} ns, planned at {schedule.done * 1e9:.3f} ns")

    count = 0
    for bit in range(COUNT_BITS):
        level = levels(f"v(count{bit})", data[f"v(count{bit})"], vdd)[-1]
        if level < 0:
            raise CosimError(f"count bit {bit} is undefined at the end of the record")
        count |= int(level) << bit
    return Reading(count, 1, rose)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile the test-mode counter for ngspice's d_cosim.")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        print(compile_counter(args.folder))
    except CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
