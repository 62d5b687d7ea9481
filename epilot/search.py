# ----------------------------------------------------------------------------
# search.py    Bank code search and lock edges
# ----------------------------------------------------------------------------
# Frequencies are in MHz and phases in degrees. Every search fails with SearchError rather than
# return an answer it has not bracketed.

import math


# nearest_code(): two frequencies this close (MHz) to the target are a tie, won by the lower code.
TIE_MHZ = 1e-9


class SearchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bank code
# ----------------------------------------------------------------------------

def nearest_code(read, target_mhz, min_span_mhz, codes=16):
    """(code, f_free_mhz, readings): the bank code whose free-running frequency is nearest target_mhz.

    read(code) gives the free-running LO frequency (MHz) or None for a dead oscillator; the
    frequency must fall strictly as the code rises. Codes 0 and codes-1 are read first and must
    span at least min_span_mhz; then an interpolation search, linear in 1/f^2 as a tank's is, finds
    the two codes that bracket the target, both read, and the nearer wins (a tie goes to the lower code). A target above code 0 or below the
    last code returns that end code. readings holds every code read, {code: f_mhz}.
    """
    if int(codes) != codes or codes < 2:
        raise SearchError(f"codes must be an integer of at least 2, not {codes}")
    codes = int(codes)
    target_mhz = float(target_mhz)
    if not math.isfinite(target_mhz):
        raise SearchError(f"target must be finite, not {target_mhz}")
    readings = {}

    def measure(code):
        value = read(code)
        if value is None:
            raise SearchError(f"code {code} does not oscillate; read so far {readings}")
        value = float(value)
        if not (math.isfinite(value) and value > 0):
            raise SearchError(f"code {code} reads {value} MHz; read so far {readings}")
        readings[code] = value
        order = sorted(readings)
        if any(readings[a] <= readings[b] for a, b in zip(order, order[1:])):
            raise SearchError(f"bank frequency does not fall with the code: {dict(sorted(readings.items()))}")
        return value

    def interpolate(low, high):
        # The tank's 1/f^2 is close to linear in a binary bank's code
        u_low, u_high, u_target = (1 / readings[low] ** 2, 1 / readings[high] ** 2, 1 / target_mhz ** 2)
        return int(round(low + (u_target - u_low) / (u_high - u_low) * (high - low)))

    first, last = 0, codes - 1
    f_first = measure(first)
    f_last = measure(last)
    if f_first - f_last < min_span_mhz:
        raise SearchError(f"bank spans {f_first - f_last:.6g} MHz from code {first} to {last}, "
                          f"less than {min_span_mhz:.6g} MHz: the count is not the LO's")
    if target_mhz >= f_first:
        return first, f_first, readings
    if target_mhz <= f_last:
        return last, f_last, readings
    low, high = first, last          # readings[low] > target > readings[high]
    while high - low > 1:
        middle = min(max(interpolate(low, high), low + 1), high - 1)
        value = measure(middle)
        if value == target_mhz:
            return middle, value, readings
        if value > target_mhz:
            low = middle
        else:
            high = middle
    if abs(readings[low] - target_mhz) <= abs(readings[high] - target_mhz) + TIE_MHZ:
        return low, readings[low], readings
    return high, readings[high], readings


# ----------------------------------------------------------------------------
# Lock edge
# ----------------------------------------------------------------------------

def find_edge(locked_at, inside_mhz, outside_mhz, resolution_mhz=2.0):
    """(edge_mhz, probes): the lock edge between inside_mhz (locked) and outside_mhz (unlocked).

    Both ends are probed first and must read locked and unlocked; otherwise the edge lies on or
    beyond the bracket and SearchError is raised. Bisection then stops when the interval is at
    most resolution_mhz; edge_mhz is the last frequency that read locked, the conservative end.
    Works for a lower edge (outside below inside) and an upper edge. probes is [(f_mhz, locked)].
    """
    inside_mhz, outside_mhz = float(inside_mhz), float(outside_mhz)
    resolution_mhz = float(resolution_mhz)
    if not (math.isfinite(inside_mhz) and math.isfinite(outside_mhz)) or inside_mhz == outside_mhz:
        raise SearchError(f"bracket {inside_mhz} to {outside_mhz} MHz is empty")
    if not (math.isfinite(resolution_mhz) and resolution_mhz > 0):
        raise SearchError(f"resolution must be positive, not {resolution_mhz}")
    probes = []

    def probe(f_mhz):
        locked = bool(locked_at(f_mhz))
        probes.append((f_mhz, locked))
        return locked

    inside_locked = probe(inside_mhz)
    outside_locked = probe(outside_mhz)
    if not inside_locked:
        raise SearchError(f"inside end {inside_mhz:.6g} MHz does not lock: the edge is on or beyond it")
    if outside_locked:
        raise SearchError(f"outside end {outside_mhz:.6g} MHz locks: the edge is on or beyond it")
    locked, unlocked = inside_mhz, outside_mhz
    while abs(unlocked - locked) > resolution_mhz:
        middle = 0.5 * (locked + unlocked)
        if probe(middle):
            locked = middle
        else:
            unlocked = middle
    return locked, probes
