# ----------------------------------------------------------------------------
# pd_test_bench.py    Power-down in test mode at both phases of divout
# ----------------------------------------------------------------------------

import argparse
import math
import resource
import sys
from dataclasses import dataclass

import numpy as np

from epilot import benches, cosim, measure, netlist, ngspice, search

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

F_REF = benches.WHOLE_REF_HZ               # 2442 MHz locked
F_LO = 3 * F_REF

# The first run is the lock bench's transient in test mode. divout has
# settled by 60 ns, so both phases are taken from the stretch after it, and
# each power-down run repeats that run's stimulus up to its pd edge.
FIRST_STOP = benches.LOCK_STOP
FIRST_WINDOW = benches.LOCK_WINDOW
PHASE_WINDOW = (60e-9, 75e-9)

# pd stays high for 60 ns. Every prescaler node reaches its rail within
# 10 ns of the edge (35 ns at ss_cold, where the holds' gates first stop near
# Vt), and the tails' gate lines (gate_tail, nb_div) are within 1 mV of
# ground after 35 ns. The buffer's common mode and the bias reference node
# have no switch and discharge through resistors (about 150 and 200 ns), so
# they still hold part of their charge when pd falls.
PD_EDGE = 0.1e-9
PD_HOLD = 60e-9

# After pd falls the bias restarts in about 30 ns and the LO's phase is
# within 5 degrees of its final value by about 100 ns (typical, after 250 ns
# of power-down). The prescaler's holds let go more slowly, and the divider
# starts 55 to 77 ns after pd falls at the three corners. The tester's window
# opens at the first tclk edge at least WAKE after pd falls.
WAKE = 150e-9

# Node levels are means over the last SETTLED of power-down, the supply
# current also over its last OFF_PERIODS reference periods, which cancel the
# reference's coupling into the supply. The record starts SAVED_BEFORE the
# pd edge, so the phase can be checked there.
SETTLED = 2e-9
OFF_PERIODS = 8
SAVED_BEFORE = 2e-9

# A node within this share of vdd of either rail is held at it
RAIL_SHARE = 0.1

STAGES = ("tspc4", "tspc8", "tspc16")
NODES = {f"{stage}_{node}": f"v(xdut.xpre.x{stage}.{node})"
         for stage in STAGES for node in ("first", "second", "state")}
NODES.update({
    "tspc4_out":   "v(xdut.xpre.div4)",
    "tspc8_out":   "v(xdut.xpre.div8)",
    "div2":        "v(xdut.xpre.div2)",
    "convert_out": "v(xdut.xpre.xcml.convert_out)",
    "divout":      "v(divout)",
})
PROBES = tuple(name for name in NODES.values() if name != "v(divout)")

# Devices whose terminal voltages are read over the wake-up: every 1.8 V
# device of the prescaler, and these of the bias block, which form pdb,
# div_off and en or are driven by div_off
ENABLE_LOGIC = ("xp_pdb", "xn_pdb", "xp_nand_en", "xp_nand_pd", "xn_nand_en", "xn_nand_pd", "xp_en", "xn_en",
                "xp_switch", "xn_clamp")
PAIRS = (("gate-drain", "gate", "drain"), ("gate-source", "gate", "source"), ("drain-source", "drain", "source"))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def edges(t, y, level, t_start, t_stop):
    """(rising, falling): the times at which y crosses level upward and downward in the window. A
    crossing counts once y has passed through a band of 10 % of its swing about level, and its time
    is interpolated at level."""
    tw, yw = measure._window(t, y, t_start, t_stop)
    band = measure.HYSTERESIS_SHARE * float(np.ptp(yw))
    found = []
    for sign in (1, -1):
        events = measure._rising(sign * yw, sign * level, band)
        before = np.maximum.accumulate(np.where(sign * yw < sign * level, np.arange(len(yw)), -1))
        last = before[events]
        found.append(tw[last] + (level - yw[last]) * (tw[last + 1] - tw[last]) / (yw[last + 1] - yw[last]))
    return found[0], found[1]


def phase_times(t, divout, vdd, t_start, t_stop):
    """(high, low): the middle of the first whole high pulse and of the first whole low pulse of
    divout in the window, its edges read at half of vdd."""
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"vdd must be positive, not {vdd}")
    _, values = measure._window(t, divout, t_start, t_stop)
    swing = float(np.ptp(values))
    if swing < vdd / 2:
        raise measure.MeasureError(f"divout swings {swing:.3g} V in the window, less than half of {vdd:.3g} V")
    rising, falling = edges(t, divout, vdd / 2, t_start, t_stop)
    middles = []
    for starts, ends, kind in ((rising, falling, "high"), (falling, rising, "low")):
        after = ends[ends > starts[0]] if len(starts) else ends[:0]
        if not len(after):
            raise measure.MeasureError(f"no whole {kind} pulse of divout in the window")
        middles.append(float(starts[0] + after[0]) / 2)
    return middles[0], middles[1]


def counter_plan(fall):
    """The tester's counter sequence, its window opening at least WAKE after pd falls."""
    return cosim.plan(benches.TCLK_HZ, benches.TCLK_CYCLES, opens=fall + WAKE)


def pd_source(vdd, rise, fall):
    """Value of the pd pin's source: high from rise to fall, with edges of PD_EDGE."""
    if not 0 < rise < fall:
        raise benches.BenchError(f"pd must rise after time zero and before it falls, not {rise:.6g} and {fall:.6g} s")
    return f"pwl(0 0 {rise:.9g} 0 {rise + PD_EDGE:.9g} {vdd} {fall:.9g} {vdd} {fall + PD_EDGE:.9g} 0)"


def at_rail(value, vdd, share=RAIL_SHARE):
    return min(abs(value), abs(vdd - value)) <= share * vdd


# ----------------------------------------------------------------------------
# Device voltages
# ----------------------------------------------------------------------------

@dataclass
class Stress:
    volts: float
    device: str
    pair: str
    time: float


def watched(devices):
    """The 1.8 V devices of the prescaler and of the bias block's enable logic, in the macro's order."""
    logic = {f"xdut.xbias.{name}" for name in ENABLE_LOGIC}
    chosen = [device for device in devices if not netlist.THICK.match(device.model)
              and (device.path.startswith("xdut.xpre.") or device.path in logic)]
    missing = sorted(logic - {device.path for device in chosen})
    if missing:
        raise benches.BenchError(f"the macro lacks {', '.join(missing)}")
    if len(chosen) == len(logic):
        raise benches.BenchError("the macro holds no prescaler device")
    return chosen


def device_probes(devices):
    """PROBES and the vector of every node of the devices, each once, leaving out ground and the
    vectors that every test-mode deck saves."""
    nodes = [node for device in devices for node in (device.drain, device.gate, device.source) if node != "0"]
    vectors = [*PROBES, *(f"v({node})" for node in nodes)]
    return tuple(vector for vector in dict.fromkeys(vectors) if vector not in ("v(lop)", "v(lon)", "v(divout)"))


def peak_stress(data, devices, t_start, t_stop):
    """[Stress] of each device over the window, highest first: its highest voltage between two
    terminals, which pair and when."""
    if not devices:
        raise benches.BenchError("no device to read")
    if "time" not in data:
        raise benches.BenchError("the record lacks time")
    time, _ = measure._window(data["time"], data["time"], t_start, t_stop)
    waves = {"0": np.zeros(len(time))}

    def wave(node):
        if node not in waves:
            vector = f"v({node})"
            if vector not in data:
                raise benches.BenchError(f"the record lacks {vector}")
            waves[node] = measure._window(data["time"], data[vector], t_start, t_stop)[1]
        return waves[node]

    def pair_peak(device, pair, first, second):
        across = np.abs(wave(getattr(device, first)) - wave(getattr(device, second)))
        index = int(np.argmax(across))
        return Stress(float(across[index]), device.path, pair, float(time[index]))

    peaks = [max((pair_peak(device, *pair) for pair in PAIRS), key=lambda stress: stress.volts) for device in devices]
    return sorted(peaks, key=lambda stress: (-stress.volts, stress.device))


def report_stress(label, peaks, origin):
    """Print each device's peak, times from origin, and return the highest."""
    for stress in peaks:
        benches.say(f"{label}: {stress.volts:.6f} V on {stress.device}, {stress.pair}, "
                    f"at {(stress.time - origin) * 1e9:.3f} ns")
    return max(stress.volts for stress in peaks)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def judge(data, vdd, high, rise, fall, schedule, free_running_ok):
    """[(name, value)] of one power-down run: the nodes and supply current at the end of
    power-down, the wake-up and the counter's reading after it. high is the phase of divout at which
    pd rose in the first run, and the run must show the same."""
    missing = [name for name in ("time", "v(lop)", "v(lon)", "i(vdd)", *NODES.values()) if name not in data]
    if missing:
        raise benches.BenchError(f"the record lacks {', '.join(missing)}")
    time, lo = benches.differential(data)
    before = float(np.interp(rise, time, data["v(divout)"]))
    if (before > vdd / 2) != bool(high):
        raise benches.BenchError(f"divout reads {before:.3g} V as pd rises at {rise * 1e9:.3f} ns, not "
                                 f"{'high' if high else 'low'} as in the first run")

    figures = [("pd_ns", rise * 1e9), ("divout_at_pd_v", before)]
    levels = {name: measure.average(time, data[vector], fall - SETTLED, fall) for name, vector in NODES.items()}
    figures += [(f"{name}_v", value) for name, value in levels.items()]
    figures.append(("divout_low", int(levels["divout"] <= RAIL_SHARE * vdd)))
    figures.append(("at_rails", int(all(at_rail(value, vdd) for value in levels.values()))))
    figures.append(("idd_pd_ua", -measure.average(time, data["i(vdd)"], rise, fall) * 1e6))
    figures.append(("idd_end_ua", -measure.average(time, data["i(vdd)"], fall - OFF_PERIODS / F_REF, fall) * 1e6))

    wake = measure.lock_time(time, lo, F_REF, benches.LOCK_TOLERANCE_DEG, benches.LOCK_HOLD, t_start=fall)
    if wake.settled:
        figures.append(("wake_ns", (wake.time - fall) * 1e9))
    else:
        benches.say(f"no wake-up time, {wake.reason}")

    reading = cosim.read(data, vdd, schedule)
    span = schedule.closed - schedule.opened
    expected = F_LO / benches.DIVIDE * span
    verdict = measure.lock_verdict(time, lo, F_REF, schedule.opened, schedule.closed, free_running_ok=free_running_ok)
    benches.say(f"pd {rise * 1e9:.2f} to {fall * 1e9:.2f} ns: counter read {reading.count} over "
                f"{schedule.opened * 1e9:.1f} to {schedule.closed * 1e9:.1f} ns, {expected:.2f} expected; LO "
                f"{verdict.reason}")
    figures += [("count", reading.count), ("expected_count", expected),
                ("next_reading_ok", int(abs(reading.count - expected) <= 1)), ("relocked", int(verdict.locked))]
    return figures


def part_code(setup):
    """(code, f_free): the held code, else the corner's code from the table."""
    code = setup.held
    if code is None:
        code = benches.corner_code(setup.corner, setup.vdd, setup.temp)
    if code is None:
        raise benches.BenchError(f"no code tabled for {setup.corner or 'this corner'} at {setup.vdd} V and "
                                 f"{setup.temp} C: hold one with --at code=N")
    f_free = benches.free_running(setup, code)
    benches.figure("code", code)
    if f_free is not None:
        benches.figure("f_free_mhz", f_free)
    return code, f_free


def bench_pdtest(setup):
    devices = watched(setup.devices)
    probes = device_probes(devices)
    code, f_free = part_code(setup)
    first = benches.locked_run(setup, code, F_LO / 1e6, f_free, div_en=1, stop=FIRST_STOP, window=FIRST_WINDOW,
                               probes=probes)
    benches.figure("locked", int(first.result.locked))
    steady = peak_stress(first.data, devices, *FIRST_WINDOW)
    benches.figure("steady_stress_v", report_stress("steady test mode", steady, 0.0))
    phases = phase_times(first.data["time"], first.data["v(divout)"], setup.vdd, *PHASE_WINDOW)

    for prefix, high, rise in (("hi", True, phases[0]), ("lo", False, phases[1])):
        fall = rise + PD_HOLD
        schedule = counter_plan(fall)
        data, _ = benches.simulate(setup, f"pd_{prefix}", code, F_REF, setup.emf, 1, schedule.stop,
                                   rise - SAVED_BEFORE, counter=schedule, probes=probes,
                                   pd=pd_source(setup.vdd, rise, fall))
        for name, value in judge(data, setup.vdd, high, rise, fall, schedule, f_free is not None):
            benches.figure(f"{prefix}_{name}", value)
        wake = peak_stress(data, devices, fall, fall + WAKE)
        benches.figure(f"{prefix}_wake_stress_v", report_stress(f"{prefix} wake-up, after pd falls", wake, fall))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power the macro down in test mode at both phases of divout, "
                                                 "and count divout after it wakes.")
    parser.parse_args(argv)
    try:
        bench_pdtest(benches.setup())
        ngspice_time = resource.getrusage(resource.RUSAGE_CHILDREN)
        benches.figure("cpu_s", ngspice_time.ru_utime + ngspice_time.ru_stime)
    except (benches.BenchError, measure.MeasureError, search.SearchError, ngspice.SimulationError,
            netlist.NetlistError, cosim.CosimError) as error:
        print(f"error: pdtest bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
