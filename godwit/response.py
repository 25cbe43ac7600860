"""Crossover of a loop gain."""

import math

import numpy as np

from godwit.device import EngineError

# The grid of the agreement deck's .ac sweep, 40 points a decade, widened to 0.1 mHz to 10 GHz
LOWEST = -4
HIGHEST = 10
PER_DECADE = 40
TOLERANCE = 1e-9


def crossover(loop_gain, where=""):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain that is positive at DC.

    The first fall through unity is bracketed on the grid and bisected in log frequency to a relative width of
    TOLERANCE. The phase is unwrapped along the grid up to it.
    """
    frequencies = np.logspace(LOWEST, HIGHEST, (HIGHEST - LOWEST) * PER_DECADE + 1)
    gains = loop_gain(frequencies)
    magnitude = np.abs(gains)
    if not np.all(np.isfinite(magnitude)):
        raise EngineError(f"{where}the loop gain is not finite at {frequencies[~np.isfinite(magnitude)][0]:.3g} Hz")
    if not magnitude[0] > 1:
        raise EngineError(f"{where}the loop gain {magnitude[0]:.3g} never reaches 1")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise EngineError(f"{where}the loop gain stays above 1 at every frequency")

    upper = int(below[0])
    low, high = frequencies[upper - 1], frequencies[upper]
    while high / low - 1 > TOLERANCE:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain([middle])[0]) > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    phases = np.unwrap(np.angle(np.append(gains[:upper], loop_gain([frequency]))))
    return frequency, 180 + math.degrees(phases[-1])
