# ----------------------------------------------------------------------------
# benches.py    Lock, range and whole-macro benches of the tripler
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from epilot import measure, netlist, ngspice, search

ROOT = ngspice.ROOT
LEAVES = ["epilot_bias", "epilot_core", "epilot_buffer", "epilot_cmldiv", "epilot_tspc"]
LEVELS = ["epilot_prescaler", "epilot", "epilot_coil", "epilot_xfmr"]

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

CENTRE_MHZ = 2442.0
# Free-running frequency minus the centre of the lock range, found once at
# typical by the range bench. The injected pair pulls the tank down, so the
# tester aims the free-running frequency this far above the band centre.
PULL_MHZ = 45.0
# Least fall of the free-running frequency from code 0 to code 15 before a
# code is accepted. A bank that does not move means the reading is not the LO.
MIN_SPAN_MHZ = 250.0
EMF_PEAK = 0.894            # 0 dBm available from 100 ohm differential
SOURCE_OHM = 50.0           # each side
LOAD_FARAD = 200e-15        # mixer load, each side
DIVOUT_FARAD = 50e-15
STEP = 5e-12
FREE_STOP = 100e-9
FREE_WINDOW = (50e-9, 100e-9)
LOCK_STOP = 250e-9
LOCK_WINDOW = (150e-9, 250e-9)
TCLK_HZ = 25e6
TCLK_CYCLES = 6
WHOLE_STOP = 440e-9
WHOLE_REF_HZ = 814e6


class BenchError(Exception):
    pass


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, 0), "ff_hot": ("ff", 1.98, 70)}


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    runs: int = 0
    devices: list = field(default_factory=list)


def setup(name, corner=None):
    """Header and cells from the sign-off run, or made here for a run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "")
    else:
        corner = corner or "tt"
        if corner not in CORNERS:
            raise BenchError(f"no corner {corner}; there are {', '.join(CORNERS)}")
        process, vdd, temp = CORNERS[corner]
        folder = ROOT / "build" / "bench" / f"{name}_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        header, cells = folder / "header.spice", folder / "cells.spice"
        header.write_text(f"{ngspice.kit_library(process)}\n.temp {temp}\n.param vdd={vdd}\n")
        cells.write_text("\n".join((ROOT / "spice" / f"{leaf}.spice").read_text() for leaf in LEAVES))
    subcircuits = netlist.read_files([cells, *(ROOT / "spice" / f"{level}.spice" for level in LEVELS)])
    ports = "vdd vss refp refn lop lon b0 b1 b2 b3 div_en divout".split()
    devices = netlist.devices(subcircuits, "epilot", "xdut", ports)
    if not devices:
        raise BenchError("the macro holds no kit transistor")
    return Setup(folder, header, cells, vdd, corner, devices=devices)


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def deck(setup, code, f_ref, amplitude, div_en, stop, start, stress=False, tclk=False):
    """One transient of the whole macro. amplitude 0 turns the reference off but for a start-up kick."""
    vdd = setup.vdd
    if amplitude > 0:
        sources = [f"vrefp srcp 0 sin(0 {amplitude / 2} {f_ref})", f"vrefn srcn 0 sin(0 {-amplitude / 2} {f_ref})"]
    else:
        # One 0.3 ns differential kick, so the balanced tank leaves its metastable state
        sources = [f"vrefp srcp 0 pulse(0 {EMF_PEAK / 2} 2n 0.1n 0.1n 0.3n 1)",
                   f"vrefn srcn 0 pulse(0 {-EMF_PEAK / 2} 2n 0.1n 0.1n 0.3n 1)"]
    saves = ["v(lop)", "v(lon)", "i(vdd)"] + ["v(divout)"] * div_en + ["v(tclk)"] * tclk
    lines = [
        f"* epilot bench run, code {code}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{ROOT}/spice/epilot.spice"',
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        *[f"vb{bit} b{bit} 0 {level * vdd}" for bit, level in enumerate(bits(code))],
        f"vdiv div_en 0 {div_en * vdd}",
        *sources,
        f"rrefp srcp refp {SOURCE_OHM}",
        f"rrefn srcn refn {SOURCE_OHM}",
        f"clop lop 0 {LOAD_FARAD}",
        f"clon lon 0 {LOAD_FARAD}",
        f"cdiv divout 0 {DIVOUT_FARAD}",
        "xdut vdd vss refp refn lop lon b0 b1 b2 b3 div_en divout epilot",
    ]
    if tclk:
        period = 1 / TCLK_HZ
        lines.append(f"vtclk tclk 0 pulse(0 {vdd} {period / 2} 0.5n 0.5n {period / 2 - 0.5e-9} {period})")
        lines.append("rtclk tclk 0 1meg")
    nodes = []
    if stress:
        nodes = sorted({node for device in setup.devices for node in (device.drain, device.gate, device.source)} - {"0"})
    lines.append(".save " + " ".join(saves + [f"v({node})" for node in nodes]))
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {STEP} {stop} {start} {STEP}", f"wrdata wave.txt {' '.join(saves)}"]
    for index, device in enumerate(setup.devices if stress else []):
        d, g, s = (f"v({node})" if node != "0" else "0" for node in (device.drain, device.gate, device.source))
        control.append(f"let stress{index} = max(max(vecmax(abs({g}-{d})), vecmax(abs({g}-{s}))), vecmax(abs({d}-{s})))")
        control.append(f"print stress{index}")
    control.append(".endc")
    return "\n".join(lines + control) + "\n.end\n"


def simulate(setup, name, *args, **options):
    """Run one deck; returns its waveforms and the stress figure of every device it printed."""
    setup.runs += 1
    folder = setup.folder / f"{setup.runs:02d}_{name}"
    log = ngspice.run(deck(setup, *args, **options), folder, "run")
    if "Transient op finished" in log or "transient op" in log.lower():
        raise BenchError(f"{folder}: the operating point converged only by the transient fallback")
    data = measure.load_wrdata(folder / "wave.txt")
    printed = {int(number): float(value) for number, value in re.findall(r"(?m)^stress(\d+)\s*=\s*(\S+)", log)}
    return data, printed


def differential(data):
    return data["time"], data["v(lop)"] - data["v(lon)"]


# ----------------------------------------------------------------------------
# Measurements on the macro
# ----------------------------------------------------------------------------

def free_running(setup, code, div_en=0):
    """Free-running LO frequency in MHz with the reference off, or None if the tank is dead."""
    data, _ = simulate(setup, f"free{code}", code, 0.0, 0.0, div_en, FREE_STOP, 0.0)
    time, lo = differential(data)
    hertz = measure.frequency(time, lo, *FREE_WINDOW)
    say(f"code {code}: free running at {'dead' if hertz is None else f'{hertz / 1e6:.1f} MHz'}")
    return None if hertz is None else hertz / 1e6


def pick_code(setup, div_en=0):
    code, f_free, readings = search.nearest_code(lambda code: free_running(setup, code, div_en),
                                                 CENTRE_MHZ + PULL_MHZ, MIN_SPAN_MHZ)
    say(f"code {code} chosen at {f_free:.1f} MHz after {len(readings)} reads")
    return code, f_free


@dataclass
class Locked:
    result: measure.LockResult
    phase_deg: float
    data: dict
    stress: dict


def locked_run(setup, code, f_lo_mhz, f_free, stress=False, div_en=0, stop=LOCK_STOP, window=LOCK_WINDOW, tclk=False):
    f_ref = f_lo_mhz * 1e6 / 3
    data, printed = simulate(setup, f"lock{f_lo_mhz:.0f}", code, f_ref, EMF_PEAK, div_en, stop, window[0] - 10e-9,
                             stress=stress, tclk=tclk)
    time, lo = differential(data)
    result = measure.lock_verdict(time, lo, f_ref, *window, free_running_ok=f_free is not None)
    phases = measure.period_phases(time, lo, f_ref, 3, *window)
    say(f"{f_lo_mhz:.1f} MHz: {result.reason}, drift {result.drift_deg:.2f} deg, "
        f"amplitude {result.amplitude * 1e3:.0f} mV")
    return Locked(result, float(np.mean(phases)), data, printed)


def spectrum(run, f_lo_mhz, window=LOCK_WINDOW):
    f_ref = f_lo_mhz * 1e6 / 3
    time, lo = differential(run.data)
    periods = math.floor((window[1] - window[0]) * f_ref * (1 - 1e-9))
    levels = measure.harmonics(time, lo, f_ref, window[0], periods, orders=(1, 2, 3, 4))
    return levels, measure.rejection_dbc(levels)


def supply_ma(run, window=LOCK_WINDOW):
    return -measure.average(run.data["time"], run.data["i(vdd)"], *window) * 1e3


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_lock(setup):
    code, f_free = pick_code(setup)
    figure("code", code)
    figure("f_free_mhz", f_free)
    edges = {2400: locked_run(setup, code, 2400.0, f_free, stress=True),
             2484: locked_run(setup, code, 2484.0, f_free, stress=True)}
    figure("locked_2400", int(edges[2400].result.locked))
    figure("locked_2484", int(edges[2484].result.locked))

    amplitudes, rejections, currents = [], [], []
    for edge, run in edges.items():
        levels, rejection = spectrum(run, edge)
        amplitudes.append(levels[3] * 1e3)
        rejections.append(rejection)
        currents.append(supply_ma(run))
        say(f"{edge} MHz: {levels[3] * 1e3:.0f} mV, hrr1 {rejection['hrr1']:.1f}, hrr2 {rejection['hrr2']:.1f}, "
            f"hrr4 {rejection['hrr4']:.1f} dBc, {currents[-1]:.2f} mA")
    figure("vout_mv", min(amplitudes))
    for name in ("hrr1", "hrr2", "hrr4"):
        figure(f"{name}_dbc", min(rejection[name] for rejection in rejections))
    figure("hrr_worst_dbc", min(rejection["worst"] for rejection in rejections))
    figure("idd_ma", max(currents))

    thin, thick = worst_stress(setup.devices, [run.stress for run in edges.values()])
    figure("vstress_v", thin)
    figure("vstress5_v", thick)


def worst_stress(devices, runs):
    """(thin, thick): the highest terminal-pair voltage of the 1.8 V and the 5 V devices over all runs.
    Each run maps a device's index to the peak that ngspice printed for it."""
    worst = {"thin": 0.0, "thick": 0.0}
    for printed in runs:
        if sorted(printed) != list(range(len(devices))):
            raise BenchError(f"{len(printed)} stress figures for {len(devices)} devices")
        for index, device in enumerate(devices):
            kind = "thick" if netlist.THICK.match(device.model) else "thin"
            worst[kind] = max(worst[kind], printed[index])
    return worst["thin"], worst["thick"]


BRACKET_MHZ = 8.0
MOST_STEPS = 6


def bracket(locked_at, predicted, outward):
    """A checked (inside, outside) pair about a predicted edge. A bracket that misses is stepped
    outward or inward by a step that doubles each time."""
    inside, outside = predicted - outward * BRACKET_MHZ, predicted + outward * BRACKET_MHZ
    step = 2 * BRACKET_MHZ
    for _ in range(MOST_STEPS):
        if locked_at(outside):
            inside, outside = outside, outside + outward * step
        elif not locked_at(inside):
            inside, outside = inside - outward * step, inside
        else:
            return inside, outside
        step *= 2
    raise BenchError(f"no bracket found within {MOST_STEPS} steps of {predicted:.1f} MHz")


def bench_range(setup):
    code, f_free = pick_code(setup)
    figure("f_free_mhz", f_free)
    points = {}
    for f_lo in (2400.0, 2442.0, 2484.0):
        run = locked_run(setup, code, f_lo, f_free)
        if run.result.locked:
            points[f_lo] = run.phase_deg
    if len(points) < 3:
        raise BenchError(f"only {len(points)} of the three band runs locked, so Adler's relation can't be fitted")
    centre, half, _ = search.adler_fit(list(points), list(points.values()))
    say(f"Adler's relation puts the lock range at {centre - half:.1f} to {centre + half:.1f} MHz")

    probed = {}

    def locked_at(f_lo):
        key = round(f_lo, 6)
        if key not in probed:
            probed[key] = locked_run(setup, code, f_lo, f_free).result.locked
        return probed[key]

    low, _ = search.find_edge(locked_at, *bracket(locked_at, centre - half, -1))
    high, _ = search.find_edge(locked_at, *bracket(locked_at, centre + half, +1))
    say(f"{len(probed)} edge probes")
    figure("f_low_mhz", low)
    figure("f_high_mhz", high)
    figure("lock_range_mhz", high - low)
    figure("pull_mhz", f_free - (low + high) / 2)


def judge_whole(data, f_ref, free_running_ok, vdd, lock_window):
    """(test_ok, count, f_div_mhz): the LO passes the lock rule and divout counts f_LO/16 within one
    count over TCLK_CYCLES tester-clock periods."""
    missing = [name for name in ("time", "v(tclk)", "v(divout)", "v(lop)", "v(lon)") if name not in data]
    if missing:
        raise BenchError(f"the record lacks {', '.join(missing)}")
    time = data["time"]
    clock = data["v(tclk)"]
    edges = np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))
    if len(edges) < TCLK_CYCLES + 1:
        raise BenchError(f"only {len(edges)} tester clock edges in the record")
    opened, closed = time[edges[0] + 1], time[edges[TCLK_CYCLES] + 1]
    count = measure.count_rising(time, data["v(divout)"], vdd / 2, opened, closed)
    expected = 3 * f_ref / 16 * (closed - opened)
    result = measure.lock_verdict(time, data["v(lop)"] - data["v(lon)"], f_ref, *lock_window,
                                  free_running_ok=free_running_ok)
    say(f"divout counted {count} in {(closed - opened) * 1e9:.1f} ns, {expected:.2f} expected; LO {result.reason}")
    return int(result.locked and abs(count - expected) <= 1), count, count / (closed - opened) / 1e6


def bench_whole(setup):
    code, f_free = pick_code(setup, div_en=1)
    f_lo = 3 * WHOLE_REF_HZ / 1e6
    start = WHOLE_STOP - TCLK_CYCLES / TCLK_HZ - 20e-9
    run = locked_run(setup, code, f_lo, f_free, div_en=1, stop=WHOLE_STOP, window=(start, WHOLE_STOP), tclk=True)
    test_ok, count, f_div = judge_whole(run.data, WHOLE_REF_HZ, f_free is not None, setup.vdd, (start, WHOLE_STOP))
    figure("count", count)
    figure("f_div_mhz", f_div)
    figure("test_ok", test_ok)


BENCHES = {"lock": bench_lock, "range": bench_range, "whole": bench_whole}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench of the tripler macro.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="for a run by hand: tt, ss_cold or ff_hot (passives nominal)")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](setup(args.bench, args.corner))
    except (BenchError, measure.MeasureError, search.SearchError, ngspice.SimulationError, netlist.NetlistError) as error:
        print(f"error: {args.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
