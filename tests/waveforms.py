# ----------------------------------------------------------------------------
# waveforms.py    Simulator-like time grids for the measurement tests
# ----------------------------------------------------------------------------

import numpy as np


def grid(stop, step, seed=1):
    """An uneven time grid from 0 to stop, steps between 0.5 and 1.5 times step, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)
