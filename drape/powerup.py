"""Start-up error of the powerup bench"""

import math
import os
import re
import sys
from pathlib import Path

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


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", "")])[0])
    try:
        log = (folder / "run.log").read_text()
        errors = read_errors(log)
    except OSError as error:
        print(f"error: cannot read {folder / 'run.log'}: {error.strerror}", file=sys.stderr)
        return 1
    except PowerupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vout_error_mv = {vout_error_mv(errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
