"""Shared parts of the post scripts"""

import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

NO_FOLDER = "no run folder given and SIGNOFF_DIR is not set"


class RawError(ValueError):
    """An AC raw file that cannot be read."""


def run_folder(arguments):
    """The folder named by the first argument, else by SIGNOFF_DIR; None where neither names one."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else None


def main(measure, errors, argv=None, no_folder_status=1):
    """Print the figures of measure(folder) as "name = value", or one error line and return 1.

    errors are the exception types that measure raises for a run that gives no figures. An
    unreadable file (OSError) fails the same way.
    """
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        print(f"error: {NO_FOLDER}", file=sys.stderr)
        return no_folder_status
    try:
        found = measure(folder)
    except OSError as error:
        message = f"cannot read {error.filename}: {error.strerror}"
    except errors as error:
        message = str(error)
    else:
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    # join a message of several lines, so that the error stays one line
    print(f"error: {' '.join(line.strip() for line in message.splitlines())}", file=sys.stderr)
    return 1


def read_ac(path, names):
    """Frequency and the named vectors of an AC raw file, read strictly."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    try:
        raw = RawRead(str(path), verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        vectors = {name: np.asarray(raw.get_trace(found[name]).get_wave(), dtype=complex)
                   for name in ("frequency", *names) if name in found}
    except Exception as error:  # spicelib raises several kinds on a bad file
        raise RawError(f"cannot read {path}: {' '.join(str(error).split())}") from None
    missing = [name for name in ("frequency", *names) if name not in vectors]
    if not found:
        raise RawError(f"{path} is empty or not a raw file: it lacks {', '.join(missing)}")
    if missing:
        raise RawError(f"{path} lacks {', '.join(missing)}")

    # check the sweep
    frequency = vectors.pop("frequency")
    lengths = {len(frequency)} | {len(wave) for wave in vectors.values()}
    if len(lengths) != 1 or len(frequency) < 2:
        raise RawError(f"{path} has vectors of lengths {sorted(lengths)}")
    if not all(np.all(np.isfinite(wave)) for wave in (frequency, *vectors.values())):
        raise RawError(f"{path} holds values that are not finite")
    if np.any(frequency.imag != 0) or np.any(frequency.real <= 0) or np.any(np.diff(frequency.real) <= 0):
        raise RawError(f"{path} is not an AC sweep of rising frequency")
    return frequency.real, vectors
