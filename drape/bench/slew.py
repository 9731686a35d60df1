"""Slew rates of the slew bench"""

import math
import sys

import numpy as np

from drape.bench import post, state
from drape.bench.state import StateError
from drape.bench.transient import TransientError, crossing_time, edges, one_each, read_transient

RAW = "slew.raw"
STEP_V = 2.0
STEP_TOLERANCE_V = 0.02
SETTLED_FRACTION = 0.02
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


# slew rate of one edge

def slew(time, output, edge):
    """Levels, 20 % and 80 % times and the slew rate in V/us of one output edge.

    The output's levels are its values where the input leaves its old level and just before the next
    edge, each within 2 % of the step of the input's level.
    """
    step = abs(edge.new_level - edge.old_level)
    before, after = output[edge.start], output[edge.stop - 1]
    name = "rise" if edge.rising else "fall"
    for value, level, when in ((before, edge.old_level, "before"), (after, edge.new_level, "after")):
        if abs(value - level) > SETTLED_FRACTION * step:
            raise TransientError(f"the output is at {value:.6g} V {when} the {name} edge, not within "
                                 f"{SETTLED_FRACTION * step:g} V of the input's {level:.6g} V")

    # time the output's 20 % and 80 % points
    low_level = before + LOW_FRACTION * (after - before)
    high_level = before + HIGH_FRACTION * (after - before)
    low_time = crossing_time(time, output, low_level, edge.rising, edge.start, edge.stop)
    high_time = None
    if low_time is not None:
        first = max(int(np.searchsorted(time, low_time)) - 1, edge.start)
        high_time = crossing_time(time, output, high_level, edge.rising, first, edge.stop)
    if low_time is None or high_time is None or not high_time > low_time:
        raise TransientError(f"the output never passes its 20 % and 80 % levels on the {name} edge")
    rate = (HIGH_FRACTION - LOW_FRACTION) * abs(after - before) / (high_time - low_time) / 1e6
    if not (math.isfinite(rate) and rate > 0):
        raise TransientError(f"the {name} slew rate is {rate}")
    return {f"{name}_from_v": before, f"{name}_to_v": after, f"{name}_t20_us": low_time * 1e6,
            f"{name}_t80_us": high_time * 1e6, f"sr_{name}_v_us": rate}


def figures(time, inp, out):
    """Both slew rates and their ingredients from the input and output of the buffer."""
    low, high = float(np.min(inp)), float(np.max(inp))
    if abs(high - low - STEP_V) > STEP_TOLERANCE_V:
        raise TransientError(f"the input steps by {high - low:.6g} V, not {STEP_V:g} V")
    rise, fall = one_each(edges(time, inp, low, high, "the input"), "the input")
    result = {}
    for edge in (rise, fall):
        result.update(slew(time, out, edge))
    return result


def measure(folder):
    """The figures of one run folder."""
    time, vectors = read_transient(folder / RAW, ("v(inp)", "v(out)"))
    return figures(time, vectors["v(inp)"], vectors["v(out)"])


def main(argv=None):
    return post.main(state.confirmed(measure, 1, "slew"), (TransientError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
