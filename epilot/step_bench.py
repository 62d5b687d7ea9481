# ----------------------------------------------------------------------------
# step_bench.py    Pair current loop's response to reference steps, locked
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
PERIOD = 1 / F_REF
STEP_DB = 1.0
SHARE = 10 ** (STEP_DB / 20) - 1

# The loop settles to 1 % of the step within about 40 ns at typical, and vcm
# settles from its class-A value at the operating point within 60 ns of the
# reference's start. The steps fall on whole reference periods, so each added
# sine starts at a zero crossing in phase with the reference. Each stretch
# leaves 50 ns for settling ahead of the 100 ns over which the lock rule reads
# the LO.
UP_PERIODS = 122                           # 149.9 ns
DOWN_PERIODS = 244                         # 299.8 ns
STOP = 450e-9
T_UP = UP_PERIODS * PERIOD
T_DOWN = DOWN_PERIODS * PERIOD

# Settled values are the means over the last 50 ns before the next step, and
# the band is 1 % of the step.
HOLD = 50e-9
TOLERANCE = 0.01
LOCK_HOLD = benches.LOCK_HOLD

PROBES = ("v(xdut.vcm)", "v(xdut.cs)")


@dataclass
class StepResponse:
    before: float
    after: float
    settled: bool
    overshoot_pct: float | None
    settle_time: float | None
    reason: str

    @property
    def step(self):
        return self.after - self.before


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def period_means(t, y, f_ref, t_start, t_stop):
    """Mean of y over each whole reference period from t_start, up to t_stop. A locked macro
    repeats every reference period, so these means carry no ripple at 2 f_ref or the LO."""
    f_ref = float(f_ref)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise measure.MeasureError(f"reference frequency must be positive, not {f_ref}")
    periods = int(math.floor((t_stop - t_start) * f_ref + 1e-9))
    if periods < 1:
        raise measure.MeasureError(f"window {t_stop - t_start:.6g} s shorter than one reference period")
    starts = t_start + np.arange(periods) / f_ref
    return np.array([measure.average(t, y, start, start + 1 / f_ref) for start in starts])


def step_response(t, y, f_ref, t_step, t_end, hold, tolerance=TOLERANCE):
    """Response of y to a step at t_step, read until t_end on per-period means.

    The value before is the mean over hold before the step, the value after the mean over the last
    hold before t_end. Overshoot is the largest excursion beyond the value after, in the step's
    direction, in percent of the step. The settling time runs from the step to the end of the last
    period outside tolerance times the step about the value after. A response that leaves that band
    within either hold has not settled, and its overshoot and settling time are None.
    """
    tolerance, hold = float(tolerance), float(hold)
    if not (math.isfinite(tolerance) and 0 < tolerance < 1):
        raise measure.MeasureError(f"tolerance must lie between 0 and 1, not {tolerance}")
    if not (math.isfinite(hold) and hold > 0):
        raise measure.MeasureError(f"hold must be positive, not {hold}")
    held = int(math.ceil(hold * f_ref - 1e-9))
    before_means = period_means(t, y, f_ref, t_step - held / f_ref, t_step)
    after_means = period_means(t, y, f_ref, t_step, t_end)
    if held >= len(after_means):
        raise measure.MeasureError(f"{len(after_means)} periods from the step to the end leave no settling "
                                   f"before a hold of {held}")
    before = float(np.mean(before_means))
    after = float(np.mean(after_means[-held:]))
    step = after - before
    if step == 0:
        raise measure.MeasureError("the signal does not step")
    band = tolerance * abs(step)

    # Settled before the step and at the end
    spread = float(np.max(np.abs(before_means - before)))
    if spread > band:
        return StepResponse(before, after, False, None, None,
                            f"moves {spread:.3g} before the step, more than {band:.3g}")
    outside = np.flatnonzero(np.abs(after_means - after) > band)
    if len(outside) and outside[-1] >= len(after_means) - held:
        spread = float(np.max(np.abs(after_means[-held:] - after)))
        return StepResponse(before, after, False, None, None,
                            f"moves {spread:.3g} within the last {hold * 1e9:.3g} ns, more than {band:.3g}")

    excess = float(np.max(np.sign(step) * (after_means - after)))
    overshoot = max(0.0, excess) / abs(step) * 100
    settle = (int(outside[-1]) + 1) / f_ref if len(outside) else 0.0
    return StepResponse(before, after, True, overshoot, settle, "settled")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def judge(data, free_running_ok):
    """[(name, value)] of the figures of one step run: vcm's two steps and the lock before each step
    and at the end."""
    missing = [name for name in ("time", "v(lop)", "v(lon)", *PROBES) if name not in data]
    if missing:
        raise benches.BenchError(f"the record lacks {', '.join(missing)}")
    time, vcm, cs = data["time"], data["v(xdut.vcm)"], data["v(xdut.cs)"]
    up = step_response(time, vcm, F_REF, T_UP, T_DOWN, HOLD)
    down = step_response(time, vcm, F_REF, T_DOWN, STOP, HOLD)
    for name, response, start, end in (("up", up, T_UP, T_DOWN), ("down", down, T_DOWN, STOP)):
        drops = [np.mean(period_means(time, cs, F_REF, moment - HOLD, moment)) * 1e3 for moment in (start, end)]
        benches.say(f"step {name}: vcm {response.before:.4f} to {response.after:.4f} V, {response.reason}; "
                    f"drop on R1 {drops[0]:.3f} to {drops[1]:.3f} mV")

    verdicts = [measure.lock_verdict(time, data["v(lop)"] - data["v(lon)"], F_REF, end - LOCK_HOLD, end,
                                     free_running_ok=free_running_ok)
                for end in (T_UP, T_DOWN, STOP)]
    for end, verdict in zip((T_UP, T_DOWN, STOP), verdicts):
        benches.say(f"LO to {end * 1e9:.1f} ns: {verdict.reason}, drift {verdict.drift_deg:.2f} deg")

    figures = [("vcm_before_v", up.before), ("vcm_after_v", up.after), ("vcm_step_mv", up.step * 1e3)]
    for prefix, response in (("vcm", up), ("vcm_down", down)):
        if response.settled:
            figures += [(f"{prefix}_overshoot_pct", response.overshoot_pct),
                        (f"{prefix}_settle_ns", response.settle_time * 1e9)]
    figures.append(("vcm_settled", int(up.settled and down.settled)))
    figures.append(("locked", int(all(verdict.locked for verdict in verdicts))))
    return figures


def bench_step(setup):
    if setup.held is None:
        choice = benches.pick_code(setup)
        benches.print_choice(choice)
        code, f_free = choice.code, choice.f_free
    else:
        code, f_free = setup.held, benches.free_running(setup, setup.held)
        benches.figure("code", code)

    steps = [(T_UP, SHARE), (T_DOWN, -SHARE)]
    data, _ = benches.simulate(setup, "step", code, F_REF, setup.emf, 0, STOP, 0.0, steps=steps, probes=PROBES)
    for name, value in judge(data, f_free is not None):
        benches.figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step the reference by 1 dB up and down, locked, and time vcm.")
    parser.parse_args(argv)
    try:
        bench_step(benches.setup())
        ngspice_time = resource.getrusage(resource.RUSAGE_CHILDREN)
        benches.figure("cpu_s", ngspice_time.ru_utime + ngspice_time.ru_stime)
    except (benches.BenchError, measure.MeasureError, search.SearchError, ngspice.SimulationError,
            netlist.NetlistError, cosim.CosimError) as error:
        print(f"error: step bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
