# ----------------------------------------------------------------------------
# benches.py    Lock, range and whole-macro benches of the tripler
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from epilot import cosim, measure, netlist, ngspice, search

ROOT = ngspice.ROOT
LEVELS = ["epilot_prescaler", "epilot", "epilot_coil", "epilot_xfmr"]

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

CENTRE_MHZ = 2442.0
# Free-running frequency minus the centre of the lock range, found once at
# typical by the range bench on the extracted core. With the reference off the
# pair current loop holds the pair in class A, which lowers the free run below
# the locked centre, so the tester aims this far below the band centre.
PULL_MHZ = -19.0
# Least fall of the free-running frequency from code 0 to code 15 before a
# code is accepted. A bank that does not move means the reading is not the LO.
MIN_SPAN_MHZ = 250.0
EMF_PEAK = 0.894            # 0 dBm available from 100 ohm differential
SOURCE_OHM = 50.0           # each side
LOAD_FARAD = 200e-15        # mixer load, each side
DIVOUT_FARAD = 50e-15
STEP = 5e-12

# Simulated time of each run. The tank starts within 5 ns of its kick and
# holds its frequency to 0.1 MHz from 12 ns on. Locked at either band edge,
# the phase settles within 15 ns at typical, so the 100 ns lock window opens
# at 50 ns. divout needs about 20 ns more than the tank to settle.
FREE_STOP = 30e-9
FREE_WINDOW = (12e-9, 30e-9)
DIVOUT_STOP = 60e-9
DIVOUT_WINDOW = (25e-9, 60e-9)
DIVIDE = 16
LOCK_STOP = 150e-9
LOCK_WINDOW = (50e-9, 150e-9)
# Lock time: the phase must stay within this of its mean over the lock window
LOCK_TOLERANCE_DEG = 5.0
LOCK_HOLD = LOCK_WINDOW[1] - LOCK_WINDOW[0]
# The whole bench's counter window: 12 cycles of a 50 MHz tester clock, opened
# at 60 ns once divout has settled, read when done rises at 390 ns.
TCLK_HZ = 50e6
TCLK_CYCLES = 12
WHOLE_OPENS = 60e-9
WHOLE_REF_HZ = 814e6
# Start-up of the end codes. The kick rings a dead tank for about 100 ns, so
# the read opens at 150 ns, and the LO must keep one amplitude over both
# halves of the window, so that a tank still dying or still growing fails.
# Over 50 ns that passes only an envelope slower than about 800 ns, a net
# tank conductance within a few uS of zero.
START_CODES = (0, 15)
START_STOP = 200e-9
START_WINDOW = (150e-9, 200e-9)
START_SETTLED = 0.03
# A 10 ps step halves the read's CPU time. It reads the frequency about 0.2 %
# low and the amplitude within 1 % (both codes at tt, ss 70 C and ss 70 C
# with high R and C), which a start-up verdict can bear.
START_STEP = 10e-12
# Sixteen periods of divout against the LO's, as a share
DIVIDE_TOLERANCE = 2e-3

# The drop on R1 at the core's sense port
SENSE = "v(xdut.cs)"

# Range bench: each edge is predicted from the free-running frequency, the
# pull and this half range (typical, 0 dBm, extracted core), then bracketed
# and bisected.
HALF_RANGE_MHZ = 113.0

# ----------------------------------------------------------------------------
# Bank code of each corner
# ----------------------------------------------------------------------------

# The code that the nominal lock bench's own search picks at each corner of
# the specification (signoff sim lock on the core with the 64 um pair). A
# mismatch seed holds its corner's code, as a part keeps the code found at
# test, and the nominal run fails when its search picks another. After any
# change to the core or the bank, copy the nominal lock bench's code figures
# here.
# A row applies only at its own supply and temperature, because the held-code
# record runs these corner names at 1.8 V and 27 C, where the codes differ.
CORNER_CODES = {
    # corner      vdd    temp   code
    "tt":        (1.80,  27.0,   6),
    "ss_cold":   (1.62,   0.0,   3),
    "ff_hot":    (1.98,  70.0,  11),
}


class BenchError(Exception):
    pass


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    emf: float = EMF_PEAK
    held: int = None
    temp: float = None
    seed: str = ""
    runs: int = 0
    devices: list = field(default_factory=list)


def reference_emf(dbm):
    """Peak differential EMF of a source of dbm available power into 100 ohm differential."""
    return EMF_PEAK * 10 ** (dbm / 20)


def setup():
    """Header and cells of the sign-off run. A run by hand goes through signoff sim, so that it
    carries the sign-off's models and .spiceinit."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"temp reads {os.environ['SIGNOFF_TEMP']!r}, not a number") from None
    try:
        dbm = float(os.environ.get("SIGNOFF_REF_DBM") or 0.0)
    except ValueError:
        raise BenchError(f"ref_dbm reads {os.environ['SIGNOFF_REF_DBM']!r}, not a number") from None
    subcircuits = netlist.read_files([cells, *(ROOT / "spice" / f"{level}.spice" for level in LEVELS)])
    ports = "vdd vss refp refn lop lon b0 b1 b2 b3 div_en pd divout".split()
    devices = netlist.devices(subcircuits, "epilot", "xdut", ports)
    if not devices:
        raise BenchError("the macro holds no kit transistor")
    return Setup(folder, header, cells, vdd, corner, emf=reference_emf(dbm), held=held_code(os.environ.get("SIGNOFF_CODE")),
                 temp=temp, seed=os.environ.get("SIGNOFF_SEED", ""), devices=devices)


def held_code(text):
    """The bank code held from an earlier test, given as the parameter code, or None."""
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"code reads {text!r}, not a number") from None
    if value != int(value) or not 0 <= value <= 15:
        raise BenchError(f"code reads {text!r}, not a bank code from 0 to 15")
    return int(value)


def corner_code(corner, vdd, temp):
    """The tabled code of a corner run at its own supply and temperature, else None."""
    row = CORNER_CODES.get(corner)
    if row is None:
        return None
    row_vdd, row_temp, code = row
    if not (math.isclose(vdd, row_vdd, abs_tol=1e-6) and math.isclose(temp, row_temp, abs_tol=1e-6)):
        return None
    return code


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def deck(setup, code, f_ref, amplitude, div_en, stop, start, stress=False, counter=None, folder=None, steps=(),
         probes=(), pd="0", step=STEP):
    """One transient of the whole macro. amplitude 0 turns the reference off but for a start-up kick.
    Each (delay, share) of steps adds a sine of share times the reference in series with it from
    delay on, and probes are more vectors to record. pd is the value of the power-down pin's source,
    low unless given."""
    vdd = setup.vdd
    if amplitude > 0:
        ends = {side: [f"step{side}{index}" for index in range(1, len(steps) + 1)] + ["0"] for side in "pn"}
        sources = [f"vrefp srcp {ends['p'][0]} sin(0 {amplitude / 2} {f_ref})",
                   f"vrefn srcn {ends['n'][0]} sin(0 {-amplitude / 2} {f_ref})"]
        for index, (delay, share) in enumerate(steps):
            for side, sign in (("p", 1), ("n", -1)):
                sources.append(f"vstep{side}{index + 1} {ends[side][index]} {ends[side][index + 1]} "
                               f"sin(0 {sign * share * amplitude / 2:.6g} {f_ref} {delay})")
    else:
        # One 0.3 ns differential kick, so the balanced tank leaves its metastable state
        sources = [f"vrefp srcp 0 pulse(0 {EMF_PEAK / 2} 2n 0.1n 0.1n 0.3n 1)",
                   f"vrefn srcn 0 pulse(0 {-EMF_PEAK / 2} 2n 0.1n 0.1n 0.3n 1)"]
    saves = ["v(lop)", "v(lon)", "i(vdd)"] + ["v(divout)"] * div_en + (cosim.SAVES if counter else []) + list(probes)
    lines = [
        f"* epilot bench run, code {code}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{ROOT}/spice/epilot.spice"',
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        *[f"vb{bit} b{bit} 0 {level * vdd}" for bit, level in enumerate(bits(code))],
        f"vdiv div_en 0 {div_en * vdd}",
        f"vpd pd 0 {pd}",
        *sources,
        f"rrefp srcp refp {SOURCE_OHM}",
        f"rrefn srcn refn {SOURCE_OHM}",
        f"clop lop 0 {LOAD_FARAD}",
        f"clon lon 0 {LOAD_FARAD}",
        f"cdiv divout 0 {DIVOUT_FARAD}",
        "xdut vdd vss refp refn lop lon b0 b1 b2 b3 div_en pd divout epilot",
    ]
    if counter:
        lines += cosim.lines(vdd, "divout", counter, folder)
    nodes = []
    if stress:
        nodes = sorted({node for device in setup.devices for node in (device.drain, device.gate, device.source)} - {"0"})
    lines.append(".save " + " ".join(saves + [f"v({node})" for node in nodes]))
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {step} {stop} {start} {step}", f"wrdata wave.txt {' '.join(saves)}"]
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
    if options.get("counter"):
        cosim.compile_counter(folder)
    log = ngspice.run(deck(setup, *args, folder=folder, **options), folder, "run")
    if options.get("counter"):
        cosim.check_log(log)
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
    """Free-running LO frequency in MHz with the reference off, or None if the tank is dead.
    In test mode it is read as the tester reads it, from divout."""
    if div_en:
        data, _ = simulate(setup, f"free{code}", code, 0.0, 0.0, 1, DIVOUT_STOP, 0.0)
        hertz = divided_frequency(data, setup.vdd)
    else:
        data, _ = simulate(setup, f"free{code}", code, 0.0, 0.0, 0, FREE_STOP, 0.0)
        hertz = measure.frequency(*differential(data), *FREE_WINDOW)
    say(f"code {code}: free running at {'dead' if hertz is None else f'{hertz / 1e6:.1f} MHz'}"
        + " (divout)" * div_en)
    return None if hertz is None else hertz / 1e6


def divided_frequency(data, vdd):
    """LO frequency (Hz) from the period of divout, interpolated from its edges, or None."""
    if "v(divout)" not in data:
        raise BenchError("the record lacks v(divout)")
    hertz = measure.frequency(data["time"], data["v(divout)"], *DIVOUT_WINDOW, min_cycles=4,
                              min_swing=vdd / 2, level=vdd / 2)
    return None if hertz is None else DIVIDE * hertz


@dataclass
class Choice:
    code: int
    f_free: float
    headroom_high: float
    headroom_low: float


def pick_code(setup, div_en=0):
    """The tester's code. The headroom is how far the whole bank may move down (high) or up (low)
    before an end code misses the target."""
    target = CENTRE_MHZ + PULL_MHZ
    code, f_free, readings = search.nearest_code(lambda code: free_running(setup, code, div_en),
                                                 target, MIN_SPAN_MHZ)
    say(f"code {code} chosen at {f_free:.1f} MHz after {len(readings)} reads")
    return Choice(code, f_free, readings[0] - target, target - readings[max(readings)])


def print_choice(choice):
    figure("code", choice.code)
    figure("f_free_mhz", choice.f_free)
    figure("headroom_high_mhz", choice.headroom_high)
    figure("headroom_low_mhz", choice.headroom_low)


@dataclass
class Locked:
    result: measure.LockResult
    data: dict
    stress: dict


def locked_run(setup, code, f_lo_mhz, f_free, stress=False, div_en=0, stop=LOCK_STOP, window=LOCK_WINDOW, counter=None,
               start=None, probes=()):
    f_ref = f_lo_mhz * 1e6 / 3
    start = window[0] - 10e-9 if start is None else start
    data, printed = simulate(setup, f"lock{f_lo_mhz:.0f}", code, f_ref, setup.emf, div_en, stop, start,
                             stress=stress, counter=counter, probes=probes)
    time, lo = differential(data)
    result = measure.lock_verdict(time, lo, f_ref, *window, free_running_ok=f_free is not None)
    say(f"{f_lo_mhz:.1f} MHz: {result.reason}, drift {result.drift_deg:.2f} deg, "
        f"amplitude {result.amplitude * 1e3:.0f} mV")
    return Locked(result, data, printed)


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

def lock_code(setup):
    """(code, f_free) of the lock bench. A code given as a parameter is held, and so is a mismatch
    seed's corner code. Otherwise the tester's search runs, and at a tabled corner it must pick
    the tabled code."""
    tabled = corner_code(setup.corner, setup.vdd, setup.temp)
    held = setup.held
    if held is None and setup.seed:
        held = tabled
    if held is None:
        choice = pick_code(setup)
        print_choice(choice)
        if not setup.seed and tabled is not None and choice.code != tabled:
            raise BenchError(f"the search picked code {choice.code} at {setup.corner}, but CORNER_CODES holds "
                             f"{tabled}: put the new code in the table in epilot/benches.py")
        return choice.code, choice.f_free

    # The part keeps the code chosen at test, so only its free run is read
    f_free = free_running(setup, held)
    figure("code", held)
    if f_free is not None:
        figure("f_free_mhz", f_free)
    return held, f_free


def bench_lock(setup):
    band_edges(setup, *lock_code(setup))


def band_edges(setup, code, f_free):
    """Locked runs at both band edges on one code, with their amplitude, rejection, current and stress."""
    # Saved from the reference's start for the lock time, so the stress figures cover the start too
    edges = {edge: locked_run(setup, code, float(edge), f_free, stress=True, start=0.0, probes=(SENSE,))
             for edge in (2400, 2484)}
    figure("locked_2400", int(edges[2400].result.locked))
    figure("locked_2484", int(edges[2484].result.locked))

    settlings = {}
    for edge, run in edges.items():
        settlings[edge] = measure.lock_time(*differential(run.data), edge * 1e6 / 3, LOCK_TOLERANCE_DEG, LOCK_HOLD)
        settling = settlings[edge]
        say(f"{edge} MHz: " + (f"lock time {settling.time * 1e9:.1f} ns" if settling.settled
                               else f"no lock time, {settling.reason}"))
    latest = worst_lock_time(settlings)
    if latest is not None:
        figure("lock_time_ns", latest * 1e9)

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

    # The pair's average current times R1, which the pair current loop holds
    drops = [measure.average(run.data["time"], run.data[SENSE], *LOCK_WINDOW) for run in edges.values()]
    figure("vcs_mv", sum(drops) / len(drops) * 1e3)

    thin, thick = worst_stress(setup.devices, [run.stress for run in edges.values()])
    figure("vstress_v", thin)
    figure("vstress5_v", thick)


def worst_lock_time(settlings):
    """The later lock time (s) over the band edges, or None when an edge never settles."""
    if not settlings:
        raise BenchError("no band edge to take a lock time from")
    if not all(settling.settled for settling in settlings.values()):
        return None
    return max(settling.time for settling in settlings.values())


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
# Edges are bisected to 8 MHz, one probe in a 16 MHz bracket, and the locked
# end is reported, so the range reads at most 16 MHz short and never long.
# Every corner's range lies more than 100 MHz above its row.
EDGE_RESOLUTION_MHZ = 8.0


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
    choice = pick_code(setup)
    code, f_free = choice.code, choice.f_free
    print_choice(choice)
    centre, half = f_free - PULL_MHZ, HALF_RANGE_MHZ
    say(f"edges predicted at {centre - half:.1f} and {centre + half:.1f} MHz")

    probed = {}

    def locked_at(f_lo):
        key = round(f_lo, 6)
        if key not in probed:
            probed[key] = locked_run(setup, code, f_lo, f_free).result.locked
        return probed[key]

    low, _ = search.find_edge(locked_at, *bracket(locked_at, centre - half, -1), EDGE_RESOLUTION_MHZ)
    high, _ = search.find_edge(locked_at, *bracket(locked_at, centre + half, +1), EDGE_RESOLUTION_MHZ)
    say(f"{len(probed)} edge probes")
    figure("f_low_mhz", low)
    figure("f_high_mhz", high)
    figure("lock_range_mhz", high - low)
    figure("pull_mhz", f_free - (low + high) / 2)


def judge_whole(data, f_ref, free_running_ok, vdd, schedule):
    """(test_ok, count, f_div_mhz): the LO passes the lock rule over the counter's window, and the
    counter's count is f_LO/16 over that window within one count."""
    missing = [name for name in ("time", "v(lop)", "v(lon)") if name not in data]
    if missing:
        raise BenchError(f"the record lacks {', '.join(missing)}")
    reading = cosim.read(data, vdd, schedule)
    span = schedule.closed - schedule.opened
    expected = 3 * f_ref / 16 * span
    result = measure.lock_verdict(data["time"], data["v(lop)"] - data["v(lon)"], f_ref, schedule.opened,
                                  schedule.closed, free_running_ok=free_running_ok)
    say(f"counter read {reading.count} over {span * 1e9:.1f} ns, {expected:.2f} expected, done at "
        f"{reading.rose * 1e9:.1f} ns; LO {result.reason}")
    return int(result.locked and abs(reading.count - expected) <= 1), reading.count, reading.count / span / 1e6


def bench_whole(setup):
    choice = pick_code(setup, div_en=1)
    print_choice(choice)
    code, f_free = choice.code, choice.f_free
    f_lo = 3 * WHOLE_REF_HZ / 1e6
    schedule = cosim.plan(TCLK_HZ, TCLK_CYCLES, opens=WHOLE_OPENS)
    run = locked_run(setup, code, f_lo, f_free, div_en=1, stop=schedule.stop, window=(schedule.opened, schedule.stop),
                     counter=schedule)
    test_ok, count, f_div = judge_whole(run.data, WHOLE_REF_HZ, f_free is not None, setup.vdd, schedule)
    figure("count", count)
    figure("f_div_mhz", f_div)
    figure("test_ok", test_ok)


@dataclass
class StartRead:
    started: bool
    amplitude: float
    f_lo: float | None
    f_div: float | None
    reason: str


def start_verdict(data, vdd, window=START_WINDOW):
    """Whether the free-running LO has started and divout divides it by 16 over the window.

    Started needs all of: an LO of at least 10 mV peak over the window's second half, within
    START_SETTLED of its amplitude over the first half; divout crossing vdd/2 for at least four
    periods; and sixteen divout periods within DIVIDE_TOLERANCE of the LO's period. amplitude is
    the LO's peak differential amplitude (V) over the second half.
    """
    missing = [name for name in ("time", "v(lop)", "v(lon)", "v(divout)") if name not in data]
    if missing:
        raise BenchError(f"the record lacks {', '.join(missing)}")
    time, lo = differential(data)
    middle = (window[0] + window[1]) / 2
    early, late = (measure.peak_amplitude(time, lo, *span) for span in ((window[0], middle), (middle, window[1])))
    f_lo = measure.frequency(time, lo, *window)
    f_div = measure.frequency(time, data["v(divout)"], *window, min_cycles=4, min_swing=vdd / 2, level=vdd / 2)
    if late < measure.MIN_AMPLITUDE or f_lo is None:
        reason = f"LO dead, {late * 1e3:.3g} mV"
    elif abs(late / early - 1) > START_SETTLED:
        reason = f"LO amplitude moved from {early * 1e3:.4g} to {late * 1e3:.4g} mV across the window"
    elif f_div is None:
        reason = "divout has no edges"
    elif abs(DIVIDE * f_div / f_lo - 1) > DIVIDE_TOLERANCE:
        reason = f"divout at {f_div / 1e6:.6g} MHz does not divide the LO's {f_lo / 1e6:.6g} MHz by {DIVIDE}"
    else:
        reason = "started"
    return StartRead(reason == "started", late, f_lo, f_div, reason)


def worst_start(reads):
    """(started, least amplitude in V) over the codes read, each a StartRead."""
    if not reads:
        raise BenchError("no code read for start-up")
    return all(read.started for read in reads.values()), min(read.amplitude for read in reads.values())


def start_read(setup, code, step=START_STEP):
    data, _ = simulate(setup, f"start{code}", code, 0.0, 0.0, 1, START_STOP, START_WINDOW[0] - 10e-9, step=step)
    read = start_verdict(data, setup.vdd)
    say(f"code {code}: {read.reason}" + f", {read.amplitude * 1e3:.0f} mV" * read.started)
    return read


def bench_freerun(setup):
    """Start-up of codes 0 and 15 in test mode with the reference off, read from divout."""
    reads = {}
    for code in START_CODES:
        read = reads[code] = start_read(setup, code)
        if read.f_div is not None:
            figure(f"f_code{code}_mhz", DIVIDE * read.f_div / 1e6)
        figure(f"vlo_code{code}_mv", read.amplitude * 1e3)
    started, least = worst_start(reads)
    figure("vlo_least_mv", least * 1e3)
    figure("started", int(started))


def bench_tester(setup):
    """The production test's code choice, every code read from divout once it has started, then both
    band edges locked on the code that it returns. The reads take the benches' 5 ps step, as the
    choice rests on their frequencies."""
    def read(code):
        result = start_read(setup, code, step=STEP)
        return DIVIDE * result.f_div / 1e6 if result.started else None

    target = CENTRE_MHZ + PULL_MHZ
    code, f_free, readings = search.nearest_code(read, target, MIN_SPAN_MHZ)
    print_choice(Choice(code, f_free, readings[0] - target, target - readings[max(readings)]))
    band_edges(setup, code, f_free)


def bench_code(setup):
    """The tester's code search alone, for the bank's headroom."""
    print_choice(pick_code(setup))


def bench_bank(setup):
    """Free-running frequency at every code, for the datasheet."""
    for code in range(16):
        f_free = free_running(setup, code)
        if f_free is None:
            raise BenchError(f"code {code}: the tank does not oscillate")
        figure(f"f_code{code}_mhz", f_free)


BENCHES = {"lock": bench_lock, "range": bench_range, "whole": bench_whole, "bank": bench_bank, "code": bench_code,
           "freerun": bench_freerun, "tester": bench_tester}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench of the tripler macro.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](setup())
        ngspice_time = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_s", ngspice_time.ru_utime + ngspice_time.ru_stime)
    except (BenchError, measure.MeasureError, search.SearchError, ngspice.SimulationError, netlist.NetlistError,
            cosim.CosimError) as error:
        print(f"error: {args.bench} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
