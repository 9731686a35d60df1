"""Edges of a transient: reading, finding the steps of a stimulus and timing crossings"""

from dataclasses import dataclass

import numpy as np

from drape.spectrum import SpectrumError, read_raw

LEVEL_FRACTION = 0.01
START_FRACTION = 1e-5


class TransientError(ValueError):
    """A transient that cannot give its figures."""


@dataclass(frozen=True)
class Edge:
    rising: bool
    start: int
    stop: int
    old_level: float
    new_level: float


# transients

def read_transient(path, names):
    """Time and the named vectors of a transient raw file, every value finite, time rising."""
    try:
        vectors = read_raw(path)
    except SpectrumError as error:
        raise TransientError(str(error)) from None
    missing = [name for name in ("time", *names) if name not in vectors]
    if missing:
        raise TransientError(f"raw file {path} lacks {', '.join(missing)}")

    time = vectors["time"]
    if len(time) < 3:
        raise TransientError(f"raw file {path} holds {len(time)} points, too few for a transient")
    for name in ("time", *names):
        if not np.all(np.isfinite(vectors[name])):
            raise TransientError(f"raw file {path}: {name} holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise TransientError(f"raw file {path}: time does not rise")
    return time, {name: vectors[name] for name in names}


def edges(time, stimulus, low, high, what):
    """The stimulus's edges between two levels, each from where it leaves its old level to where the next one does.

    An edge starts at the last point within 1e-5 of the step of its old level, because a slow ramp
    already moves the output within the 1 % by which every edge must reach its new level. The stimulus
    must start at one of the levels.
    """
    middle = (low + high) / 2
    at_low = np.abs(stimulus - low) <= LEVEL_FRACTION * (high - low)
    at_high = np.abs(stimulus - high) <= LEVEL_FRACTION * (high - low)
    left_low = np.abs(stimulus - low) <= START_FRACTION * (high - low)
    left_high = np.abs(stimulus - high) <= START_FRACTION * (high - low)
    if not (left_low[0] or left_high[0]):
        raise TransientError(f"{what} starts at {stimulus[0]:.6g}, at neither {low:g} nor {high:g}")

    # find the crossings of the middle, and check each edge reaches its new level before the next crossing
    above = stimulus > middle
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise TransientError(f"{what} never steps from {low:g} to {high:g} or back")
    for index, crossing in enumerate(crossings):
        rising = bool(above[crossing + 1])
        end = crossings[index + 1] + 1 if index + 1 < len(crossings) else len(time)
        if not np.any((at_high if rising else at_low)[crossing:end]):
            raise TransientError(f"{what} never reaches {high if rising else low:g} after its edge at "
                                 f"{time[crossing] * 1e6:.4g} us")

    # find where each edge leaves its old level
    starts = []
    for crossing in crossings:
        rising = bool(above[crossing + 1])
        settled = np.nonzero((left_low if rising else left_high)[:crossing + 1])[0]
        previous = starts[-1] if starts else -1
        if len(settled) == 0 or settled[-1] <= previous:
            raise TransientError(f"{what} crosses {middle:g} at {time[crossing] * 1e6:.4g} us "
                                 f"without settling at its old level first")
        starts.append(int(settled[-1]))

    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else len(time)
        rising = bool(above[crossings[index] + 1])
        found.append(Edge(rising, start, stop, low if rising else high, high if rising else low))
    return found


def one_each(found, what):
    """The rising and the falling edge, where the run has exactly one of each."""
    rises = [edge for edge in found if edge.rising]
    falls = [edge for edge in found if not edge.rising]
    if len(rises) != 1 or len(falls) != 1:
        raise TransientError(f"{what} has {len(rises)} rising and {len(falls)} falling edges, not one of each")
    return rises[0], falls[0]


def crossing_time(time, signal, level, rising, start, stop):
    """First time from `start` on at which the signal reaches a level going one way, interpolated; None if never."""
    segment = signal[start:stop]
    hits = np.nonzero(segment >= level if rising else segment <= level)[0]
    if len(hits) == 0:
        return None
    index = start + int(hits[0])
    if index == start:
        return float(time[start])
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
