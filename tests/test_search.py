# ----------------------------------------------------------------------------
# test_search.py    Known answers and failures of the bank and edge searches
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from epilot.search import SearchError, find_edge, nearest_code


class Bank:
    """A synthetic bank f = 2600 - 18 * code MHz that counts its reads; overrides by code."""

    def __init__(self, slope=18.0, **override):
        self.slope = slope
        self.override = {int(k[1:]): v for k, v in override.items()}     # c7=None -> code 7
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        if code in self.override:
            return self.override[code]
        return 2600.0 - self.slope * code


def brute_nearest(target):
    f = [2600.0 - 18 * c for c in range(16)]
    return min(range(16), key=lambda c: (abs(f[c] - target), c))


# ----------------------------------------------------------------------------
# nearest_code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, code", [
    (2442.0, 9),          # 2438 is 4 away, 2456 is 14: the higher code
    (2470.0, 7),          # 2474 is 4 away, 2456 is 14: the lower code
    (2456.0, 8),          # on a code
    (2465.0, 7),          # tie between 2474 and 2456: the lower code
    (2300.0, 15),         # below code 15 (2330)
    (2700.0, 0),          # above code 0 (2600)
])
def test_nearest_code_known_answers(target, code):
    bank = Bank()
    found, f_free, readings = nearest_code(bank, target, 100.0)
    assert found == code
    assert f_free == 2600.0 - 18 * code
    assert bank.reads[:2] == [0, 15]
    assert readings == {c: 2600.0 - 18 * c for c in bank.reads}
    assert len(bank.reads) <= 5 and len(set(bank.reads)) == len(bank.reads)


def test_nearest_code_every_target_in_few_reads():
    for target in np.arange(2310.0, 2620.0, 0.5):
        bank = Bank()
        found, _, readings = nearest_code(bank, target, 100.0)
        assert found == brute_nearest(target), target
        assert len(readings) == len(bank.reads) <= 5


def tank_bank(code):
    """Free-running MHz of a 5 nH tank with 0.70 pF fixed and a 25 fF binary step."""
    return 1e-6 / (2 * math.pi * math.sqrt(5e-9 * (0.70e-12 + 25e-15 * code)))


def test_nearest_code_of_a_tank_in_four_reads():
    codes = [tank_bank(code) for code in range(16)]
    for target in np.arange(codes[15] + 0.25, codes[0], 0.5):
        reads = []
        found, _, _ = nearest_code(lambda code: reads.append(code) or tank_bank(code), target, 100.0)
        assert found == min(range(16), key=lambda code: (abs(codes[code] - target), code)), target
        assert len(reads) <= 4, (target, reads)


@pytest.mark.parametrize("bank, words", [
    (Bank(c0=None), "code 0 does not oscillate"),
    (Bank(c15=None), "code 15 does not oscillate"),
    (Bank(c8=None), "code 8 does not oscillate"),           # met on the way to 2442
    (Bank(c9=2500.0), "does not fall"),                     # 2438 expected; above code 8's 2456
    (Bank(c9=2456.0), "does not fall"),                     # equal to code 8: not strictly falling
    (Bank(slope=0.5), "spans 7.5 MHz"),                      # a divider oscillating on its own
])
def test_nearest_code_failures(bank, words):
    with pytest.raises(SearchError, match=words):
        nearest_code(bank, 2442.0, 100.0)


# ----------------------------------------------------------------------------
# find_edge
# ----------------------------------------------------------------------------

def test_find_edge_lower():
    edge_true = 2371.3
    locked_at = lambda f: f >= edge_true
    edge, probes = find_edge(locked_at, 2442.0, 2300.0)
    assert probes[:2] == [(2442.0, True), (2300.0, False)]
    assert edge_true <= edge <= edge_true + 2.0              # conservative: inside the true edge
    assert (edge, True) in probes
    assert all(locked == locked_at(f) for f, locked in probes)
    assert len(probes) <= 2 + math.ceil(math.log2(142 / 2.0))


def test_find_edge_upper():
    edge_true = 2512.7
    edge, probes = find_edge(lambda f: f <= edge_true, 2442.0, 2600.0, resolution_mhz=2.0)
    assert probes[:2] == [(2442.0, True), (2600.0, False)]
    assert edge_true - 2.0 <= edge <= edge_true
    finer, _ = find_edge(lambda f: f <= edge_true, 2442.0, 2600.0, resolution_mhz=0.1)
    assert edge_true - 0.1 <= finer <= edge_true


@pytest.mark.parametrize("inside, outside", [
    (2360.0, 2300.0),     # lower edge: inside does not lock
    (2442.0, 2380.0),     # lower edge: outside locks
])
def test_find_edge_bracket_failures_lower(inside, outside):
    with pytest.raises(SearchError, match="on or beyond"):
        find_edge(lambda f: f >= 2371.3, inside, outside)


@pytest.mark.parametrize("inside, outside", [
    (2520.0, 2600.0),     # upper edge: inside does not lock
    (2442.0, 2500.0),     # upper edge: outside locks
])
def test_find_edge_bracket_failures_upper(inside, outside):
    with pytest.raises(SearchError, match="on or beyond"):
        find_edge(lambda f: f <= 2512.7, inside, outside)


@pytest.mark.parametrize("edge_true, inside, outside, edge", [
    (2371.3, 2380.0, 2364.0, 2372.0),     # lower edge, the probe at 2372 locks
    (2372.4, 2380.0, 2364.0, 2380.0),     # lower edge, the probe at 2372 does not
    (2512.7, 2504.0, 2520.0, 2512.0),     # upper edge, the probe at 2512 locks
    (2511.9, 2504.0, 2520.0, 2504.0),     # upper edge, the probe at 2512 does not
])
def test_find_edge_at_8_mhz_takes_one_probe_and_the_locked_end(edge_true, inside, outside, edge):
    sense = 1 if outside > inside else -1
    found, probes = find_edge(lambda f: (f - edge_true) * sense < 0, inside, outside, resolution_mhz=8.0)
    assert found == edge
    assert len(probes) == 3 and probes[2][0] == (inside + outside) / 2
