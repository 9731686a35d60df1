"""Harmonics of the hd3 bench"""

import re
import sys
from pathlib import Path

from drape import spectrum
from drape.bench import post, state
from drape.bench.state import StateError
from drape.spectrum import SpectrumError

RECORD = re.compile(r"^hd3 tone (\S+) Hz, record from (\S+) s$", re.M)


def read_record(log):
    """The tone and the start of the record, as the deck echoed them once."""
    found = RECORD.findall(log)
    if len(found) != 1:
        raise SpectrumError(f"the log gives the tone and record {len(found)} times, not once")
    try:
        return float(found[0][0]), float(found[0][1])
    except ValueError:
        raise SpectrumError(f"garbled tone or record start: {found[0]!r}") from None


def figures(folder):
    """HD2 and HD3 of the output in dBc, and the fundamental's amplitude."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise SpectrumError(f"cannot read {folder / 'run.log'}: {error.strerror}") from None
    frequency, settle = read_record(log)
    vectors = spectrum.read_raw(folder / "hd3.raw")
    if "v(out)" not in vectors:
        raise SpectrumError(f"{folder / 'hd3.raw'} holds no v(out)")
    levels = spectrum.harmonics_dbc(vectors["time"], vectors["v(out)"], frequency, settle, (2, 3))
    return {"hd3_dbc": levels[3], "hd2_dbc": levels[2], "fundamental_v": levels["fundamental"]}


def main(argv=None):
    return post.main(state.confirmed(figures, 1, "hd3"), (SpectrumError, StateError), argv)


if __name__ == "__main__":
    sys.exit(main())
