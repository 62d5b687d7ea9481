# ----------------------------------------------------------------------------
# model.py    Locking range and phase noise of the tripler
# ----------------------------------------------------------------------------
# Equation numbers are those of Chen and Wu, Design and Analysis of CMOS
# Subharmonic Injection-Locked Frequency Triplers, Section II and its
# appendices. Frequencies are in Hz, voltages and currents are differential
# peak amplitudes, and noise densities are one-sided (V^2/Hz, A^2/Hz).

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
PENALTY_DB = 20 * math.log10(3)
THETA_POINTS = 512


class ModelError(Exception):
    pass


def _finite(name, value, positive=True):
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be {'positive' if positive else 'finite'}, not {value}")
    return value


# ----------------------------------------------------------------------------
# Static curves
# ----------------------------------------------------------------------------

def _curve(volts, amps, amplitude):
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or len(volts) < 3:
        raise ModelError("a static curve needs matching voltage and current vectors of 3 points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ModelError("a static curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("a static curve's voltage must rise")
    amplitude = _finite("amplitude", amplitude)
    if amplitude > min(-volts[0], volts[-1]):
        raise ModelError(f"amplitude {amplitude:.4g} V is outside the swept curve")
    return volts, amps, amplitude


def harmonic(volts, amps, amplitude, order):
    """Peak amplitude, with its sign, of the order-th harmonic of i(v) driven by v = amplitude*cos(theta)."""
    volts, amps, amplitude = _curve(volts, amps, amplitude)
    theta = 2 * np.pi * (np.arange(THETA_POINTS) + 0.5) / THETA_POINTS
    current = np.interp(amplitude * np.cos(theta), volts, amps)
    return float(2 * np.mean(current * np.cos(order * theta)))


def large_signal_gm(volts, amps, amplitude):
    """Gm(V): the fundamental current that a negative-resistance pair returns, over the drive."""
    return -harmonic(volts, amps, amplitude, 1) / amplitude


def amplitude_from_gm(volts, amps, h0, least=0.02):
    """The oscillation amplitude V_o at which Gm(V_o) H0 = 1. Equation (8) holds only for Gm H0
    below one, so the amplitude is set by the pair's limiting, not by (8)."""
    h0 = _finite("H0", h0)
    top = min(-float(volts[0]), float(volts[-1]))
    low, high = least, top

    def excess(amplitude):
        return large_signal_gm(volts, amps, amplitude) * h0 - 1

    if excess(low) <= 0:
        raise ModelError(f"Gm H0 is {excess(low) + 1:.3g} at {low} V: the oscillator does not start")
    if excess(high) > 0:
        raise ModelError(f"Gm H0 is still {excess(high) + 1:.3g} at {high:.3g} V, the end of the swept curve")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return (low + high) / 2


def a3_coefficient(i3, vi):
    """a3 of (4) for a pair whose third-harmonic current is i3 at drive vi: i3 = a3 vi^3 / 4."""
    return 4 * _finite("I3", i3) / _finite("V_i", vi) ** 3


def cycle_average(volts, density, amplitude):
    """Time average of a noise density taken at fixed points across the swing v = amplitude*cos(theta)."""
    volts, density, amplitude = _curve(volts, density, amplitude)
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    theta = 2 * np.pi * (np.arange(THETA_POINTS) + 0.5) / THETA_POINTS
    return float(np.mean(np.interp(amplitude * np.cos(theta), volts, density)))


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

def tank(freqs, impedance):
    """(f_r, H0, Q) of a parallel tank from its impedance: the resonance where Im Z falls through
    zero beside the peak of |Z|, H0 = Re Z there, and Q = f_r over the -3 dB width of |Z|."""
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != impedance.shape or len(freqs) < 5:
        raise ModelError("the tank needs matching frequency and impedance vectors")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(impedance))) or np.any(np.diff(freqs) <= 0):
        raise ModelError("the tank's frequencies must rise and every value be finite")
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freqs) - 1):
        raise ModelError("the tank's peak lies at the end of the sweep")
    crossings = [i for i in range(len(freqs) - 1) if impedance[i].imag > 0 >= impedance[i + 1].imag]
    if not crossings:
        raise ModelError("Im Z never falls through zero")
    i = min(crossings, key=lambda index: abs(index - peak))
    share = impedance[i].imag / (impedance[i].imag - impedance[i + 1].imag)
    f_r = freqs[i] + share * (freqs[i + 1] - freqs[i])
    h0 = impedance[i].real + share * (impedance[i + 1].real - impedance[i].real)
    half = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < half)
    above = np.flatnonzero(magnitude[peak:] < half)
    if len(below) == 0 or len(above) == 0:
        raise ModelError("the sweep does not reach 3 dB down on both sides of the peak")
    low_index, high_index = below[-1], peak + above[0]
    f_low = np.interp(half, magnitude[low_index:low_index + 2], freqs[low_index:low_index + 2])
    f_high = np.interp(half, magnitude[high_index - 1:high_index + 1][::-1], freqs[high_index - 1:high_index + 1][::-1])
    return float(f_r), float(_finite("H0", h0)), float(f_r / (f_high - f_low))


def detuning(f_r, q, h0, delta_b):
    """Frequency shift of a tank (f_r, Q, H0) by an added susceptance delta_b: C = Q/(w H0), so
    df = -f_r delta_b H0 / (2 Q). A capacitive delta_b lowers the frequency."""
    return -_finite("f_r", f_r) * float(delta_b) * _finite("H0", h0) / (2 * _finite("Q", q))


def loaded(h0, q, delta_g):
    """(H0, Q) of a tank with a conductance delta_g added across it, its capacitance unchanged."""
    h0, q = _finite("H0", h0), _finite("Q", q)
    h0_loaded = 1 / (1 / h0 + float(delta_g))
    if not (math.isfinite(h0_loaded) and h0_loaded > 0):
        raise ModelError(f"an added conductance of {delta_g:.4g} S leaves no positive tank resistance")
    return h0_loaded, q * h0_loaded / h0


def pull(f_r, q, h0, delta_b):
    """Free-running frequency less the centre of the lock range, from the susceptance that the
    injected pair adds to the tank."""
    return -detuning(f_r, q, h0, delta_b)


# ----------------------------------------------------------------------------
# Locking range, equations (6), (10) and (11)
# ----------------------------------------------------------------------------

def injection(i3, h0):
    """x of (6). In the reference x/4 is the third-harmonic voltage at the Gm stage's input; here
    the pair injects I3 into the tank, and x/4 = I3/Gm = I3 H0 at steady state."""
    return 4 * _finite("I3", i3) * _finite("H0", h0)


def injection_ratio(i3, h0, v_o):
    """rho = x/(4 V_o), which is also eta of (11) with A_FPG V_i = x/4."""
    return injection(i3, h0) / (4 * _finite("V_o", v_o))


def half_range(f_r, q, i3, h0, v_o):
    """Half the locking range (Hz), equation (6) in its exact form."""
    x = injection(i3, h0)
    drive = 4 * _finite("V_o", v_o)
    if x >= drive:
        raise ModelError(f"x = {x:.4g} V reaches 4 V_o = {drive:.4g} V, where (6) no longer holds")
    return _finite("f_r", f_r) / (2 * _finite("Q", q)) * x / math.sqrt(drive ** 2 - x ** 2)


def corner_frequency(f_r, q, eta):
    """omega_p of (10), in Hz."""
    eta = _finite("eta", eta)
    return _finite("f_r", f_r) / (2 * _finite("Q", q)) * eta / (1 + eta)


def edge_corner(f_p, f_lo, centre, half):
    """The corner at an LO frequency inside the range: sin(phi) is the detuning over the half range,
    and the corner falls by cos(phi). None outside the range."""
    sine = (float(f_lo) - float(centre)) / _finite("half range", half)
    if abs(sine) >= 1:
        return None
    return _finite("f_p", f_p) * math.sqrt(1 - sine ** 2)


# ----------------------------------------------------------------------------
# Phase noise, equation (9)
# ----------------------------------------------------------------------------

def additive_phase_noise(density, amplitude):
    """L of a carrier of peak amplitude under additive noise of one-sided density: half the noise
    is phase noise, so L = density / amplitude^2 (dBc/Hz once in decibels)."""
    return _finite("noise density", density, positive=False) / _finite("amplitude", amplitude) ** 2


def free_running(offset, density, f_r, q, h0, v_o):
    """Phase noise of the free-running oscillator, linear time-invariant: the tank's noise current
    density through |Z| = H0 f_r / (2 Q offset) over the carrier V_o."""
    impedance = _finite("H0", h0) * _finite("f_r", f_r) / (2 * _finite("Q", q) * _finite("offset", offset))
    return additive_phase_noise(density * impedance ** 2, v_o)


def output_phase_noise(offset, f_p, s_inj, s_fpg, s_free):
    """S_OUT of (9): injection and pre-generator noise low-passed, the free run high-passed."""
    ratio = (_finite("offset", offset) / _finite("f_p", f_p)) ** 2
    low = 1 / (1 + ratio)
    return 9 * float(s_inj) * low + float(s_fpg) * low + ratio * low * float(s_free)


def decibels(ratio):
    return 10 * math.log10(_finite("ratio", ratio))
