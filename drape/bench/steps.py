"""Load and line steps of the steps bench"""

import math
import sys
from pathlib import Path

import numpy as np

from drape.bench import post, state
from drape.bench.state import StateError
from drape.bench.transient import TransientError, edges, one_each, read_transient

SETTLED_FRACTION = 0.02

# run: raw file, stimulus vector, its two levels, name of its first and second edge
RUNS = {
    "load": ("load.raw", "i(vsense)", 0.0, 100e-6, "on", "off"),
    "line": ("line.raw", "v(vdd)", 3.0, 3.6, "up", "down"),
}


def deviation(time, output, edge, what):
    """Signed peak deviation of the output from its value where the edge starts, and when it peaks.

    Over the last tenth of the time to the next edge (or the end) the output must move by at most 2 %
    of that peak, so that the next edge starts from a settled output.
    """
    times = time[edge.start:edge.stop]
    window = output[edge.start:edge.stop] - output[edge.start]
    peak = int(np.argmax(np.abs(window)))
    last = window[times >= times[0] + 0.9 * (times[-1] - times[0])]
    if np.ptp(last) > SETTLED_FRACTION * abs(window[peak]):
        raise TransientError(f"the output has not settled after the {what} edge: it moves by "
                             f"{np.ptp(last) * 1e3:.4g} mV up to {times[-1] * 1e6:.4g} us")
    return float(window[peak]), float(times[peak])


def run_figures(folder, run):
    """Signed peak deviation of both edges of one run in mV, their times, and the worse of the two."""
    raw, stimulus, low, high, first, second = RUNS[run]
    time, vectors = read_transient(Path(folder) / raw, ("v(out)", stimulus))
    rising, falling = one_each(edges(time, vectors[stimulus], low, high, stimulus), stimulus)
    result = {}
    for edge, name in ((rising, first), (falling, second)):
        peak, when = deviation(time, vectors["v(out)"], edge, f"{run} {name}")
        result[f"{run}_{name}_mv"] = peak * 1e3
        result[f"{run}_{name}_at_us"] = when * 1e6
    result[f"{run}_step_mv"] = max(abs(result[f"{run}_{first}_mv"]), abs(result[f"{run}_{second}_mv"]))
    if not all(math.isfinite(value) for value in result.values()):
        raise TransientError(f"the {run} step gives a value that is not finite")
    return result


def measure(folder):
    """The figures of both runs of one run folder."""
    found = {}
    for run in RUNS:
        found.update(run_figures(folder, run))
    return found


def main(argv=None):
    return post.main(state.confirmed(measure, len(RUNS), "steps"), (TransientError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
