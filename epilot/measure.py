# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the Epilot benches
# ----------------------------------------------------------------------------
# Units are SI throughout: seconds, hertz, volts (or amperes), degrees where a name says so.
# Every function fails with MeasureError rather than return a number from input it cannot trust.

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Resampling step for a DFT: at most 1 ps, and at least 64 samples per period of the highest
# frequency asked for (the second only binds above 15.6 GHz).
MAX_STEP = 1e-12
SAMPLES_PER_PERIOD = 64

# Uniform samples handled at once, to bound memory on long windows.
CHUNK = 1 << 20

# A window may pass the ends of the record by this share of the end time: wrdata prints times to a
# limited number of digits, so a window that stops at tstop may read a hair past the last sample.
END_TOLERANCE = 1e-7

# Lock verdict: smallest 3*f_ref amplitude (peak, V) that counts as an oscillation.
MIN_AMPLITUDE = 0.010
# Lock verdict: a period-to-period phase step above this is a slipped cycle (degrees).
SLIP_STEP_DEG = 90.0

# frequency(): smallest peak-to-peak swing (V) that counts as an oscillation.
MIN_SWING = 0.020
# frequency() and count_rising(): hysteresis band as a share of the peak-to-peak swing.
HYSTERESIS_SHARE = 0.10

# rejection_dbc(): cap for a spur of zero amplitude (dB).
REJECTION_CAP_DB = 200.0

# One number as wrdata prints it (NaN and inf parse here and are refused as non-finite later).
NUMBER_TEXT = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf|infinity)"
NUMBER = re.compile(NUMBER_TEXT, re.I)
# Characters of plain numbers only: text of these that float() takes is a number (no "_", no NaN).
DIGITS = re.compile(r"[0-9eE+.-]*")


class MeasureError(Exception):
    pass


@dataclass
class LockResult:
    locked: bool
    drift_deg: float
    slipped: bool
    amplitude: float
    reason: str


@dataclass
class LockTime:
    settled: bool
    time: float | None
    reason: str


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_wrdata(path):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames) by lower-cased name."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first line must name the vectors, starting with time, not {lines[0][1][0]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name is repeated")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no samples")
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(names)} vectors")
    fields = [field for _, row in lines[1:] for field in row]
    data = None
    if DIGITS.fullmatch("".join(fields)):
        try:
            data = np.array(fields, dtype=float)
        except ValueError:
            pass
    if data is None:
        for number, row in lines[1:]:
            for field in row:
                if not NUMBER.fullmatch(field):
                    raise MeasureError(f"{path}:{number}: not a number: {field!r}")
        data = np.array([float(field) for field in fields])
    data = data.reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}:{lines[1 + row][0]}: NaN or infinite value")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}:{lines[1 + row][0]}: time decreases")
    # ngspice may print a breakpoint twice: keep the first of each repeated time.
    keep = np.concatenate(([True], steps > 0))
    data = data[keep]
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Checks and windows
# ----------------------------------------------------------------------------

def _series(t, y):
    """t and y as float arrays, checked: one dimension, same length, finite, t strictly increasing."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or len(t) != len(y):
        raise MeasureError(f"time and signal must be 1-D of equal length, not {t.shape} and {y.shape}")
    if len(t) < 2:
        raise MeasureError("no samples" if len(t) == 0 else "a single sample")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, y


def _span(t, t_start, t_stop):
    """The window, checked against the record, clipped to it within END_TOLERANCE."""
    t_start, t_stop = float(t_start), float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError("window ends must be finite")
    if t_stop <= t_start:
        raise MeasureError(f"empty window [{t_start:.6g}, {t_stop:.6g}] s")
    slack = END_TOLERANCE * max(abs(t[0]), abs(t[-1]))
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window [{t_start:.6g}, {t_stop:.6g}] s outside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return max(t_start, t[0]), min(t_stop, t[-1])


def _window(t, y, t_start, t_stop):
    """Samples inside the window, with the interpolated values at both ends added."""
    t, y = _series(t, y)
    t_start, t_stop = _span(t, t_start, t_stop)
    first = np.searchsorted(t, t_start, side="right")
    last = np.searchsorted(t, t_stop, side="left")
    ends = np.interp([t_start, t_stop], t, y)
    return (np.concatenate(([t_start], t[first:last], [t_stop])),
            np.concatenate(([ends[0]], y[first:last], [ends[1]])))


def _intervals(length, step):
    """Number of uniform intervals no longer than step that fill length."""
    return max(1, int(math.ceil(length / step - 1e-9)))


def _step_for(freq):
    return min(MAX_STEP, 1.0 / (SAMPLES_PER_PERIOD * freq))


# ----------------------------------------------------------------------------
# Resampling and DFT
# ----------------------------------------------------------------------------

def uniform(t, y, step):
    """Linear resampling on a uniform grid from t[0] in steps of step, up to t[-1]."""
    t, y = _series(t, y)
    step = float(step)
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"step must be positive, not {step}")
    count = int(math.floor((t[-1] - t[0]) / step + 1e-9)) + 1
    t_u = t[0] + step * np.arange(count)
    return t_u, np.interp(t_u, t, y)


def _dft(t, y, freqs, t_start, t_stop):
    """Peak complex amplitudes at freqs over [t_start, t_stop] by trapezoidal DFT of a uniform resampling.

    t and y are checked already and the window lies in the record. The phase is relative to
    cos(2*pi*f*t) with t the absolute time. For a window of whole periods of every frequency the
    trapezoidal sum equals the rectangle sum of a periodic sequence and is exact for every harmonic
    below the sample count.
    """
    freqs = np.asarray(freqs, dtype=float)
    length = t_stop - t_start
    count = _intervals(length, _step_for(freqs.max()))
    step = length / count
    total = np.zeros(len(freqs), dtype=complex)
    chunk = max(1, CHUNK // len(freqs))
    for begin in range(0, count + 1, chunk):
        index = np.arange(begin, min(begin + chunk, count + 1))
        grid = t_start + index * step
        weight = np.interp(grid, t, y)
        weight[index == 0] *= 0.5
        weight[index == count] *= 0.5
        total += np.exp(-2j * np.pi * np.outer(freqs, grid)) @ weight
    return total * (2.0 / count)


def tone(t, y, freq, t_start, t_stop):
    """Complex peak amplitude of y at freq over [t_start, t_stop]; phase against cos(2*pi*freq*t)."""
    t, y = _series(t, y)
    freq = float(freq)
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency must be positive, not {freq}")
    t_start, t_stop = _span(t, t_start, t_stop)
    if (t_stop - t_start) * freq < 1 - 1e-9:
        raise MeasureError(f"window {t_stop - t_start:.6g} s shorter than one period of {freq:.6g} Hz")
    return complex(_dft(t, y, [freq], t_start, t_stop)[0])


def _reference(f_ref):
    f_ref = float(f_ref)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise MeasureError(f"reference frequency must be positive, not {f_ref}")
    return f_ref


def _whole(name, value):
    if int(value) != value or value < 1:
        raise MeasureError(f"{name} must be a positive integer, not {value}")


def _period_phasors(t, y, f_ref, harmonic, t_start, t_stop):
    """Complex amplitude at harmonic*f_ref over each whole reference period of the window."""
    t, y = _series(t, y)
    f_ref = _reference(f_ref)
    _whole("harmonic", harmonic)
    t_start, t_stop = _span(t, t_start, t_stop)
    periods = int(math.floor((t_stop - t_start) * f_ref + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {t_stop - t_start:.6g} s shorter than one reference period")
    freq = harmonic * f_ref
    per = _intervals(1.0 / f_ref, _step_for(freq))
    step = 1.0 / (f_ref * per)
    weight = np.full(per + 1, 1.0)
    weight[0] = weight[-1] = 0.5
    result = np.empty(periods, dtype=complex)
    block = max(1, CHUNK // per)
    for first in range(0, periods, block):
        count = min(block, periods - first)
        index = first * per + np.arange(count)[:, None] * per + np.arange(per + 1)[None, :]
        grid = t_start + index * step
        values = np.interp(grid, t, y)
        result[first:first + count] = (values * weight * np.exp(-2j * np.pi * freq * grid)).sum(axis=1)
    return result * (2.0 / per)


def period_phases(t, y, f_ref, harmonic, t_start, t_stop):
    """Unwrapped phase (degrees) of harmonic*f_ref, one DFT per whole reference period of the window."""
    phasors = _period_phasors(t, y, f_ref, harmonic, t_start, t_stop)
    return np.degrees(np.unwrap(np.angle(phasors)))


def period_amplitudes(t, y, f_ref, harmonic, t_start, t_stop):
    """Peak amplitude of harmonic*f_ref, one DFT per whole reference period of the window."""
    return np.abs(_period_phasors(t, y, f_ref, harmonic, t_start, t_stop))


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def lock_verdict(t, y, f_ref, t_start, t_stop, free_running_ok, max_drift_deg=5.0, min_window=100e-9,
                 min_amplitude=MIN_AMPLITUDE):
    """Whether y is locked to 3*f_ref over the window.

    Locked needs all of: free_running_ok (the same bank code oscillates with the reference off, so
    a forced response of a dead tank never reads as lock); a 3*f_ref amplitude of at least
    min_amplitude (peak, default 10 mV, the mean of the per-period amplitudes); a per-period phase
    that spans less than max_drift_deg; and no slipped cycle (a period-to-period step above 90
    degrees, or a span of 360 degrees or more). A window shorter than min_window is a MeasureError.
    """
    if t_stop - t_start < min_window * (1 - 1e-9):
        raise MeasureError(f"lock window {t_stop - t_start:.6g} s shorter than {min_window:.6g} s")
    phasors = _period_phasors(t, y, f_ref, 3, t_start, t_stop)
    phases = np.degrees(np.unwrap(np.angle(phasors)))
    amplitude = float(np.mean(np.abs(phasors)))
    drift = float(np.ptp(phases))
    steps = np.abs(np.diff(phases))
    slipped = bool((len(steps) and steps.max() > SLIP_STEP_DEG) or drift >= 360.0)
    if not free_running_ok:
        reason = "no free-running oscillation"
    elif amplitude < min_amplitude:
        reason = f"amplitude {amplitude * 1e3:.3g} mV below {min_amplitude * 1e3:.3g} mV"
    elif slipped:
        reason = "cycle slip"
    elif drift >= max_drift_deg:
        reason = f"phase drift {drift:.3g} deg over the window"
    else:
        reason = "locked"
    return LockResult(locked=reason == "locked", drift_deg=drift, slipped=slipped, amplitude=amplitude,
                      reason=reason)


def lock_time(t, y, f_ref, tolerance_deg, hold, t_start=0.0, min_amplitude=MIN_AMPLITUDE):
    """Time (s) after which the phase of y against 3*f_ref stays within tolerance_deg of its final value.

    The phase is taken once per whole reference period from t_start, the reference's start. The
    final value is the mean phase over the last hold seconds of the record, and the result is the
    start of the first period from which every later one lies within the tolerance. A record whose
    phase leaves the tolerance within that last stretch, or whose 3*f_ref amplitude there is below
    min_amplitude, never settles: time is then None and reason says why.
    """
    t, y = _series(t, y)
    f_ref = _reference(f_ref)
    tolerance_deg, hold = float(tolerance_deg), float(hold)
    if not (math.isfinite(tolerance_deg) and tolerance_deg > 0):
        raise MeasureError(f"tolerance must be positive, not {tolerance_deg}")
    if not (math.isfinite(hold) and hold > 0):
        raise MeasureError(f"hold must be positive, not {hold}")
    phasors = _period_phasors(t, y, f_ref, 3, t_start, t[-1])
    held = int(math.ceil(hold * f_ref - 1e-9))
    if held >= len(phasors):
        raise MeasureError(f"record of {len(phasors)} reference periods from {t_start:.6g} s is too short "
                           f"for a hold of {held} periods and a settling before it")

    # Final value and the last period outside the tolerance
    phases = np.degrees(np.unwrap(np.angle(phasors)))
    amplitude = float(np.mean(np.abs(phasors[-held:])))
    if amplitude < min_amplitude:
        return LockTime(False, None, f"amplitude {amplitude * 1e3:.3g} mV below {min_amplitude * 1e3:.3g} mV "
                                     f"at the end of the record")
    final = float(np.mean(phases[-held:]))
    outside = np.flatnonzero(np.abs(phases - final) > tolerance_deg)
    if len(outside) and outside[-1] >= len(phases) - held:
        spread = float(np.max(np.abs(phases[-held:] - final)))
        return LockTime(False, None, f"phase moves {spread:.3g} deg from its final value within the last "
                                     f"{hold * 1e9:.3g} ns, more than {tolerance_deg:.3g} deg")
    first = int(outside[-1]) + 1 if len(outside) else 0
    return LockTime(True, float(t_start) + first / f_ref, "settled")


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonics(t, y, f_ref, t_start, n_periods, orders=(1, 2, 3, 4, 5)):
    """Peak amplitudes of k*f_ref for k in orders, by coherent DFT over n_periods reference periods."""
    t, y = _series(t, y)
    f_ref = _reference(f_ref)
    _whole("n_periods", n_periods)
    orders = [int(k) for k in orders]
    if not orders or min(orders) < 1:
        raise MeasureError(f"orders must be positive integers, not {orders}")
    t_start, t_stop = _span(t, t_start, t_start + int(n_periods) / f_ref)
    values = np.abs(_dft(t, y, [k * f_ref for k in orders], t_start, t_stop))
    return {k: float(v) for k, v in zip(orders, values)}


def rejection_dbc(h):
    """Rejection of the 1st, 2nd and 4th harmonics below the 3rd (dB, positive = below), and the worst."""
    try:
        carrier = float(h[3])
        spurs = {k: float(h[k]) for k in (1, 2, 4)}
    except KeyError as error:
        raise MeasureError(f"harmonic {error} missing") from None
    for k, value in [(3, carrier), *spurs.items()]:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"harmonic {k} amplitude {value} is not a finite amplitude")
    if carrier == 0:
        raise MeasureError("3rd harmonic is zero")
    result = {}
    for k, value in spurs.items():
        result[f"hrr{k}"] = (REJECTION_CAP_DB if value == 0
                             else min(REJECTION_CAP_DB, 20 * math.log10(carrier / value)))
    result["worst"] = min(result.values())
    return result


# ----------------------------------------------------------------------------
# Averages, frequency, counts
# ----------------------------------------------------------------------------

def peak_amplitude(t, y, t_start, t_stop):
    """Half the peak-to-peak swing of y over the window."""
    return float(np.ptp(_window(t, y, t_start, t_stop)[1])) / 2


def average(t, y, t_start, t_stop):
    """Time average over the window by trapezoidal integration of the linear interpolant."""
    tw, yw = _window(t, y, t_start, t_stop)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def _rising(yw, level, band):
    """Indices where a Schmitt trigger at level +- band/2 goes from low to high.

    A sample at or above level + band/2 is high, below level - band/2 low; samples between keep
    the state before them. The first sample, if between, is high at or above level, else low.
    """
    high, low = level + band / 2, level - band / 2
    state = np.zeros(len(yw), dtype=np.int8)
    state[yw < low] = -1
    state[yw >= high] = 1
    if state[0] == 0:
        state[0] = 1 if yw[0] >= level else -1
    index = np.where(state != 0, np.arange(len(yw)), 0)
    state = state[np.maximum.accumulate(index)]
    return np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1


def frequency(t, y, t_start, t_stop, min_cycles=20, min_swing=MIN_SWING, level=0.0):
    """Frequency (Hz) from rising crossings of level (zero by default), or None for no oscillation.

    None when the peak-to-peak swing in the window is below min_swing (V) or there are fewer than
    min_cycles rising crossings. A crossing counts once the signal has passed through a hysteresis
    band of 10 % of the swing about level; its time is interpolated linearly at level. The result
    is (N - 1) / (t_last - t_first) over the N crossings.
    """
    tw, yw = _window(t, y, t_start, t_stop)
    swing = float(np.ptp(yw))
    if swing < min_swing:
        return None
    events = _rising(yw, level, HYSTERESIS_SHARE * swing)
    if len(events) < max(2, min_cycles):
        return None
    below = np.maximum.accumulate(np.where(yw < level, np.arange(len(yw)), -1))
    j = below[events]
    times = tw[j] + (level - yw[j]) * (tw[j + 1] - tw[j]) / (yw[j + 1] - yw[j])
    return float((len(times) - 1) / (times[-1] - times[0]))


def count_rising(t, y, threshold, t_start, t_stop, hysteresis=None):
    """Rising crossings of threshold in the window, with a hysteresis band (V) about it.

    hysteresis defaults to 10 % of the peak-to-peak swing in the window: a crossing counts when the
    signal reaches threshold + hysteresis/2 after being below threshold - hysteresis/2. An edge
    already under way at t_start counts only if the first sample is below threshold.
    """
    tw, yw = _window(t, y, t_start, t_stop)
    band = HYSTERESIS_SHARE * float(np.ptp(yw)) if hysteresis is None else float(hysteresis)
    if not (math.isfinite(band) and band >= 0):
        raise MeasureError(f"hysteresis must be zero or positive, not {hysteresis}")
    return int(len(_rising(yw, float(threshold), band)))
