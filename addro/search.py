"""Successive-approximation trim search, as the search logic runs it."""

import math

REFCLK_HZ = 50e6
WAIT = 24            # REFCLK periods from EN and TEST_FORCE both high to the first count
WINDOW = 32          # REFCLK periods a count
DIVIDE = 8
TARGET = 160         # counts at 2.0 GHz
BITS = 5


def count(freq_hz, window=WINDOW, refclk_hz=REFCLK_HZ):
    """DIV8 rising edges inside a window of REFCLK periods, with the window opening on a DIV8 edge."""
    if not math.isfinite(freq_hz) or freq_hz <= 0:
        raise ValueError(f"frequency must be finite and positive, not {freq_hz!r}")
    return math.floor(freq_hz / DIVIDE * window / refclk_hz)


def search(count_of_code, target=TARGET, bits=BITS):
    """Find the code whose count is nearest the target; frequency falls as the code rises.

    The SAR keeps a bit while the count at the trial code is still at or above the target, so it
    ends on the highest code at or above the target. One more count at the next code decides which
    of the two is nearer, and a tie keeps the SAR's code.
    """
    code = 0
    seen = {}

    def measure(trial):
        if trial not in seen:
            seen[trial] = count_of_code(trial)
        return seen[trial]

    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) >= target:
            code = trial
    last = (1 << bits) - 1
    if measure(code) < target or code == last:
        return code
    neighbour = code + 1
    if abs(measure(neighbour) - target) < abs(measure(code) - target):
        return neighbour
    return code


def search_frequencies(freq_by_code, window=WINDOW, target=TARGET):
    """The search fed a list of frequencies, one for each code."""
    if len(freq_by_code) != 1 << BITS:
        raise ValueError(f"need {1 << BITS} frequencies, got {len(freq_by_code)}")
    return search(lambda code: count(freq_by_code[code], window), target)
