"""Supply rejection of the psrr bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from drape.bench import post, state
from drape.bench.post import RawError, read_ac
from drape.bench.state import StateError

FREQUENCY_HZ = 1e3
FREQUENCY_TOLERANCE = 1e-6

# each run of the bench and the node that its source drives
RUNS = {"signal": "v(inp)", "vdd": "v(vdd)", "vss": "v(vss)"}
SUPPLIES = ("vdd", "vss")


class RejectionError(ValueError):
    """A run of a rejection bench that cannot give its figures."""


def read_runs(log, bench, names):
    """The raw file of each named run, from the lines "BENCH run NAME in FILE" that the deck echoed once each."""
    found = {}
    for match in re.finditer(rf"^{bench} run (\S+) in (\S+)\s*$", log, re.M):
        name, raw = match[1], match[2]
        if name not in names:
            raise RejectionError(f"the log names a run {name!r}, which the {bench} bench does not make")
        if name in found:
            raise RejectionError(f"the log names the {name} run twice")
        found[name] = raw
    missing = [name for name in names if name not in found]
    if missing:
        raise RejectionError(f"the log names no {bench} run {', '.join(missing)}")
    return found


def gain_at(path, output, source, at_hz=FREQUENCY_HZ):
    """The gain from the source's node to the output at one frequency of the sweep, taken as it is, not interpolated."""
    frequency, vectors = read_ac(path, (output, source))
    near = np.nonzero(np.abs(frequency / at_hz - 1) <= FREQUENCY_TOLERANCE)[0]
    if len(near) != 1:
        raise RejectionError(f"{path} has no point at {at_hz:g} Hz (its sweep runs from {frequency[0]:g} Hz to "
                             f"{frequency[-1]:g} Hz in {len(frequency)} points)")
    driven = vectors[source][near[0]]
    if driven == 0:
        raise RejectionError(f"{path}: {source} is 0 at {at_hz:g} Hz, so that run drove nothing")
    return vectors[output][near[0]] / driven


def rejection_db(wanted, unwanted, what):
    """The gain of the wanted input over that of the unwanted one, in dB."""
    if wanted == 0 or unwanted == 0:
        raise RejectionError(f"{what}: a gain of exactly 0 ({abs(wanted):g} over {abs(unwanted):g})")
    value = 20 * math.log10(abs(wanted) / abs(unwanted))
    if not math.isfinite(value):
        raise RejectionError(f"{what} is not finite")
    return value


def figures(folder, runs):
    """The rejection of each supply at 1 kHz, and the worse of the two."""
    folder = Path(folder)
    gains = {name: gain_at(folder / raw, "v(out)", RUNS[name]) for name, raw in runs.items()}
    found = {f"psrr_{supply}_1khz_db": rejection_db(gains["signal"], gains[supply], f"psrr of {supply}")
             for supply in SUPPLIES}
    found["psrr_1khz_db"] = min(found.values())
    return found


def measure(folder):
    """The figures of one run folder."""
    return figures(folder, read_runs((folder / "run.log").read_text(errors="replace"), "psrr", tuple(RUNS)))


def main(argv=None):
    return post.main(state.confirmed(measure, 1, "psrr"), (RejectionError, RawError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
