"""Supply rejection of the psrr bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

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


def read_ac(path, names):
    """Frequency and the named vectors of an AC raw file, read strictly."""
    path = Path(path)
    if not path.is_file():
        raise RejectionError(f"{path} is missing")
    try:
        raw = RawRead(str(path), verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        vectors = {name: np.asarray(raw.get_trace(found[name]).get_wave(), dtype=complex)
                   for name in ("frequency", *names) if name in found}
    except Exception as error:  # spicelib raises several kinds on a bad file
        raise RejectionError(f"cannot read {path}: {' '.join(str(error).split())}") from None
    if not found:
        raise RejectionError(f"{path} is empty or not a raw file")
    missing = [name for name in ("frequency", *names) if name not in vectors]
    if missing:
        raise RejectionError(f"{path} lacks {', '.join(missing)}")

    frequency = vectors.pop("frequency")
    lengths = {len(frequency)} | {len(wave) for wave in vectors.values()}
    if len(lengths) != 1 or len(frequency) == 0:
        raise RejectionError(f"{path} has vectors of lengths {sorted(lengths)}")
    if not all(np.all(np.isfinite(wave)) for wave in (frequency, *vectors.values())):
        raise RejectionError(f"{path} holds values that are not finite")
    if np.any(frequency.imag != 0) or np.any(frequency.real <= 0) or np.any(np.diff(frequency.real) <= 0):
        raise RejectionError(f"{path} is not an AC sweep of rising frequency")
    return frequency.real, vectors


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


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", "")])[0])
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        print(f"error: cannot read {folder / 'run.log'}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        result = figures(folder, read_runs(log, "psrr", tuple(RUNS)))
    except RejectionError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
