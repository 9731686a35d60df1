"""Start-up error of the powerup bench"""

import math
import re
import sys

import numpy as np

from drape.bench import post
from drape.bench.transient import TransientError, read_transient

RAMPS = ("fast_error_mv", "slow_error_mv")

# the 1 ms ramp's waveform, and the windows in which it is searched for ringing
SLOW_RAW = "powerup_slow.raw"
WINDOW_S = 5e-6
RINGING_FROM_V = 1.2


class PowerupError(ValueError):
    """A powerup log without both ramps' errors, or a waveform without its ringing."""


def read_errors(log):
    """The output error after each ramp, each printed once as a finite number."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in RAMPS:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PowerupError(f"{match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value) or value < 0 or match[1] in found:
            raise PowerupError(f"{match[1]} is negative, not finite or repeated: {line.strip()!r}")
        found[match[1]] = value
    missing = [name for name in RAMPS if name not in found]
    if missing:
        raise PowerupError(f"no {' or '.join(missing)} in the log")
    return found


def vout_error_mv(errors):
    """The larger error of the two ramps."""
    return max(errors[name] for name in RAMPS)


def ringing(time, error, supply, window=WINDOW_S, start_v=RINGING_FROM_V):
    """The largest peak-to-peak of error in any window after the supply first passes start_v, less the net
    change of error across that window, with a window starting at every sample.

    A monotonic start-up reads zero, and an oscillation about its full swing. Each window's end value is
    interpolated, so a window never reaches past the record."""
    above = np.flatnonzero(supply >= start_v)
    if not len(above):
        raise PowerupError(f"the supply never reaches {start_v:g} V (its largest is {np.max(supply):.4g} V)")
    first = above[0]
    if time[-1] - time[first] < window:
        raise PowerupError(f"the record ends {(time[-1] - time[first]) * 1e6:.4g} us after the supply passes "
                           f"{start_v:g} V, short of one {window * 1e6:g} us window")
    worst = 0.0
    ends = np.searchsorted(time, time + window, side="right")
    for start in range(first, len(time)):
        stop_time = time[start] + window
        if stop_time > time[-1]:
            break
        stop = ends[start]
        inside = error[start:stop]
        end_value = np.interp(stop_time, time, error)
        swing = max(inside.max(), end_value) - min(inside.min(), end_value)
        worst = max(worst, swing - abs(end_value - error[start]))
    return worst


def read_ringing(path):
    """The ringing of the output less the input in a raw file of the 1 ms ramp."""
    try:
        time, vectors = read_transient(path, ("v(out)", "v(inp)", "v(vdd)"))
    except TransientError as error:
        raise PowerupError(str(error)) from None
    return ringing(time, vectors["v(out)"] - vectors["v(inp)"], vectors["v(vdd)"])


def measure(folder):
    """The figures of one run folder."""
    return {"vout_error_mv": vout_error_mv(read_errors((folder / "run.log").read_text())),
            "ringing_mv": read_ringing(folder / SLOW_RAW) * 1000}


def main(argv=None):
    return post.main(measure, PowerupError, argv)


if __name__ == "__main__":
    sys.exit(main())
