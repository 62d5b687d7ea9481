# ----------------------------------------------------------------------------
# powerdown_bench.py    Power-down current, rest levels and wake-up time
# ----------------------------------------------------------------------------

import argparse
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from epilot import benches, cosim, measure, netlist, ngspice, search

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

F_REF = benches.WHOLE_REF_HZ               # 2442 MHz locked
PERIOD = 1 / F_REF
LOCK_HOLD = benches.LOCK_HOLD
TOLERANCE_DEG = benches.LOCK_TOLERANCE_DEG

# The power-down window holds whole reference periods, so the reference's
# current through the pair's gate capacitance averages out of i(vdd). It
# opens 10 ns after the reference starts and pd falls just after it closes.
WINDOW = (10e-9, 10e-9 + 24 * PERIOD)      # 39.5 ns
PD_FALL = 40e-9
PD_EDGE = 0.1e-9

# The wake-up limit is 1000 ns. The schematic macro locks 80 to 160 ns
# after pd falls, so the first run stops 400 ns after the fall, and only a
# part that has not locked by then is run again, to the limit plus the lock
# rule's hold.
WAKE_LIMIT = 1000e-9
FIRST_STOP = PD_FALL + 400e-9
LONG_STOP = PD_FALL + WAKE_LIMIT + LOCK_HOLD

# Levels that the power-down switches leave, each a mean over the window
LEVELS = [
    # figure              vector                          scale
    ("pd_src_mv",         "v(xdut.xcore.src)",            1e3),
    ("pd_cs_mv",          "v(xdut.cs)",                   1e3),
    ("pd_vcm_mv",         "v(xdut.vcm)",                  1e3),
    ("pd_gp_mv",          "v(xdut.gp)",                   1e3),
    ("pd_gn_mv",          "v(xdut.gn)",                   1e3),
    ("pd_tankp_v",        "v(xdut.tankp)",                1.0),
    ("pd_tankn_v",        "v(xdut.tankn)",                1.0),
    ("pd_lop_v",          "v(lop)",                       1.0),
    ("pd_lon_v",          "v(lon)",                       1.0),
    ("pd_divout_mv",      "v(divout)",                    1e3),
    ("pd_nb_osc_mv",      "v(xdut.nb_osc)",               1e3),
    ("pd_nb_buf_mv",      "v(xdut.nb_buf)",               1e3),
    ("pd_nb_div_mv",      "v(xdut.nb_div)",               1e3),
    ("pd_pgate_v",        "v(xdut.xbias.pgate)",          1.0),
    ("pd_buf_common_mv",  "v(xdut.xbuf.common)",          1e3),
    ("pd_clock_bias_v",   "v(xdut.xpre.xcml.clock_bias)", 1.0),
]
BANK_PINS = ["i(vb0)", "i(vb1)", "i(vb2)", "i(vb3)"]
PROBES = [vector for _, vector, _ in LEVELS if vector not in ("v(lop)", "v(lon)")] + ["v(pd)"] + BANK_PINS


@dataclass
class Wake:
    time: float | None
    reason: str

    @property
    def settled(self):
        return self.time is not None


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def pd_source(vdd, fall=PD_FALL):
    """The pd pin's source: high from t = 0, falling in PD_EDGE at fall."""
    return f"pwl(0 {vdd:.6g} {fall:.6g} {vdd:.6g} {fall + PD_EDGE:.6g} 0)"


def require(data, vectors):
    missing = [name for name in ("time", *vectors) if name not in data]
    if missing:
        raise benches.BenchError(f"the record lacks {', '.join(missing)}")


def supply_ua(data, window=WINDOW):
    """Mean supply current (uA) over the window, drawn from vdd."""
    require(data, ["i(vdd)"])
    return -measure.average(data["time"], data["i(vdd)"], *window) * 1e6


def levels(data, window=WINDOW):
    """[(figure, value)] of every node in LEVELS, each its mean over the window."""
    require(data, [vector for _, vector, _ in LEVELS])
    return [(name, measure.average(data["time"], data[vector], *window) * scale) for name, vector, scale in LEVELS]


def bank_pins_ua(data, window=WINDOW):
    """Mean current (uA) that the four bank pins' sources deliver over the window."""
    require(data, BANK_PINS)
    return -sum(measure.average(data["time"], data[pin], *window) for pin in BANK_PINS) * 1e6


def wake_time(t, lo, f_ref, fall, tolerance_deg=TOLERANCE_DEG, hold=LOCK_HOLD):
    """Time (s) from pd falling until the LO passes the lock rule for good.

    The phase of lo against 3*f_ref, taken once per whole reference period from fall, must stay
    within tolerance_deg of its mean over the last hold (measure.lock_time), and every period from
    then on must carry the lock rule's least amplitude. The second condition keeps the steady phase
    of a forced response, before the tank starts, from counting as lock.
    """
    settling = measure.lock_time(t, lo, f_ref, tolerance_deg, hold, t_start=fall)
    if not settling.settled:
        return Wake(None, settling.reason)

    # Amplitude from the settling period on
    amplitudes = measure.period_amplitudes(t, lo, f_ref, 3, fall, t[-1])
    first = int(round((settling.time - fall) * f_ref))
    low = np.flatnonzero(amplitudes < measure.MIN_AMPLITUDE)
    if len(low) and low[-1] >= first:
        first = int(low[-1]) + 1
    held = int(math.ceil(hold * f_ref - 1e-9))
    if first > len(amplitudes) - held:
        return Wake(None, f"amplitude below {measure.MIN_AMPLITUDE * 1e3:.3g} mV within the last "
                          f"{hold * 1e9:.3g} ns")
    return Wake(first / f_ref, "settled")


def judge_rest(data, fall=PD_FALL):
    """[(figure, value)] of the power-down window of a record with the reference on: the supply
    current and the levels."""
    if WINDOW[1] > fall:
        raise benches.BenchError(f"the power-down window ends at {WINDOW[1] * 1e9:.1f} ns, after pd falls")
    return [("idd_pd_ref_ua", supply_ua(data))] + levels(data)


def judge_wake(data, free_running_ok, fall=PD_FALL):
    """([(figure, value)], wake, verdict) of one wake-up record: the current and levels in
    power-down, the wake-up time, and the lock rule over the record's last hold."""
    require(data, ["v(lop)", "v(lon)", "i(vdd)", *(vector for _, vector, _ in LEVELS)])
    figures = judge_rest(data, fall)
    time, lo = data["time"], data["v(lop)"] - data["v(lon)"]
    wake = wake_time(time, lo, F_REF, fall)
    verdict = measure.lock_verdict(time, lo, F_REF, time[-1] - LOCK_HOLD, time[-1], free_running_ok=free_running_ok)
    return figures, wake, verdict


def read_run(folder):
    """The record of one wake-up run, checked for every vector that the bench reads."""
    data = measure.load_wrdata(Path(folder) / "wave.txt")
    require(data, ["v(lop)", "v(lon)", "i(vdd)", "v(pd)"])
    return data


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def part_code(setup, free_run=True):
    """(code, f_free) of the part. A held code or the corner's tabled code is kept, as a part keeps
    the code chosen at test, and only its free run is read, if free_run. Elsewhere the tester's
    search runs."""
    code = setup.held if setup.held is not None else benches.corner_code(setup.corner, setup.vdd, setup.temp)
    if code is None:
        choice = benches.pick_code(setup)
        benches.print_choice(choice)
        return choice.code, choice.f_free
    benches.figure("code", code)
    if not free_run:
        return code, None
    f_free = benches.free_running(setup, code)
    if f_free is not None:
        benches.figure("f_free_mhz", f_free)
    return code, f_free


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def wakes_at(corner, corners):
    """Whether the wake-up is run at this corner, given the --wake list."""
    names = [name.strip() for name in corners.split(",") if name.strip()]
    if not names:
        raise benches.BenchError("--wake names no corner")
    return "all" in names or corner in names


def bench_powerdown(setup, corners="all"):
    wakes = wakes_at(setup.corner, corners)
    code, f_free = part_code(setup, free_run=wakes)
    vdd = setup.vdd

    # Reference off, pd high throughout
    spent = cpu_seconds()
    quiet, _ = benches.simulate(setup, "pd_quiet", code, F_REF, 0.0, 0, WINDOW[1], 0.0, pd=f"{vdd:.6g}")
    benches.say(f"reference off to {WINDOW[1] * 1e9:.1f} ns: {cpu_seconds() - spent:.1f} CPU-s")
    benches.figure("idd_pd_ua", supply_ua(quiet))

    # Reference on, pd held high where no wake-up is run
    if not wakes:
        spent = cpu_seconds()
        data, _ = benches.simulate(setup, "pd_ref", code, F_REF, setup.emf, 0, WINDOW[1], 0.0, probes=PROBES,
                                   pd=f"{vdd:.6g}")
        benches.say(f"reference on to {WINDOW[1] * 1e9:.1f} ns: {cpu_seconds() - spent:.1f} CPU-s; "
                    f"no wake-up at {setup.corner}, which --wake {corners} leaves out")
        for name, value in judge_rest(data):
            benches.figure(name, value)
        benches.figure("ibank_pd_ua", bank_pins_ua(data))
        return

    # Reference on, pd falling after the window
    for stop in (FIRST_STOP, LONG_STOP):
        spent = cpu_seconds()
        data, _ = benches.simulate(setup, "wake", code, F_REF, setup.emf, 0, stop, 0.0, probes=PROBES,
                                   pd=pd_source(vdd))
        benches.say(f"wake-up to {stop * 1e9:.0f} ns: {cpu_seconds() - spent:.1f} CPU-s")
        figures, wake, verdict = judge_wake(data, f_free is not None)
        if wake.settled:
            break
        benches.say(f"no lock within {(stop - PD_FALL) * 1e9:.0f} ns of pd falling: {wake.reason}")

    for name, value in figures:
        benches.figure(name, value)
    benches.figure("ibank_pd_ua", bank_pins_ua(data))
    if wake.settled:
        benches.say(f"locked {wake.time * 1e9:.1f} ns after pd fell")
        benches.figure("wake_ns", wake.time * 1e9)
    else:
        benches.say(f"no wake-up time: the LO never passed the lock rule within {WAKE_LIMIT * 1e9:.0f} ns")
    benches.say(f"last {LOCK_HOLD * 1e9:.0f} ns: {verdict.reason}, drift {verdict.drift_deg:.2f} deg, "
                f"amplitude {verdict.amplitude * 1e3:.0f} mV")
    benches.figure("locked", int(verdict.locked))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power-down current and levels, and the wake-up time to lock.")
    parser.add_argument("--wake", default="all", help="corners whose wake-up is run, with commas between them, "
                                                      "or all")
    args = parser.parse_args(argv)
    try:
        bench_powerdown(benches.setup(), args.wake)
        benches.figure("cpu_s", cpu_seconds())
    except (benches.BenchError, measure.MeasureError, search.SearchError, ngspice.SimulationError,
            netlist.NetlistError, cosim.CosimError) as error:
        print(f"error: powerdown bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
