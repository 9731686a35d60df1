"""Start-up error of the powerup bench"""

import math
import re
import sys

from drape.bench import post

RAMPS = ("fast_error_mv", "slow_error_mv")


class PowerupError(ValueError):
    """A powerup log without both ramps' errors."""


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


def measure(folder):
    """The figure of one run folder."""
    return {"vout_error_mv": vout_error_mv(read_errors((folder / "run.log").read_text()))}


def main(argv=None):
    return post.main(measure, PowerupError, argv)


if __name__ == "__main__":
    sys.exit(main())
