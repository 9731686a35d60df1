"""Distortion figures of the pair benches"""

import argparse
import math
import sys
from pathlib import Path

from drape import sansen, spectrum
from drape.bench import post
from drape.spectrum import SpectrumError

# drive of the benches: the hd benches at 10 kHz, the im3 bench on a 1 kHz base; one period settles
HD_FREQUENCY = 10e3
BASE_FREQUENCY = 1e3
TONES = spectrum.two_tone_bins()


def drain_currents(path):
    """Time, differential and mean drain current of a pair bench's raw file."""
    vectors = spectrum.read_raw(path)
    missing = [name for name in ("i(vd1)", "i(vd2)") if name not in vectors]
    if missing:
        raise SpectrumError(f"{path} has no vector {', '.join(missing)}")
    first, second = vectors["i(vd1)"], vectors["i(vd2)"]
    return vectors["time"], first - second, (first + second) / 2


def hd_figures(folder):
    """HD2 and HD3 of the differential drain current, with the square-law pair's HD3 at the measured swing."""
    time, difference, mean = drain_currents(Path(folder) / "hd.raw")
    settle = 1 / HD_FREQUENCY
    found = spectrum.harmonics_dbc(time, difference, HD_FREQUENCY, settle)

    # one device swings by half the differential current about half the tail current
    _, current = spectrum.record(time, mean, HD_FREQUENCY, settle)
    drain = current.mean()
    if not drain > 0:
        raise SpectrumError(f"the mean drain current is {drain:g} A, not positive")
    swing = found["fundamental"] / (2 * drain)
    model = 20 * math.log10(sansen.mos_pair_hd3(swing))
    return {
        "swing_x": swing,
        "hd2_dbc": found[2],
        "hd3_dbc": found[3],
        "hd3_model_dbc": model,
        "hd3_error_db": found[3] - model,
    }


def im3_figures(folder):
    """Two-tone IM3 against the single-tone HD3 of the same amplitude."""
    low, high = TONES
    settle = 1 / BASE_FREQUENCY
    time, difference, _ = drain_currents(Path(folder) / "single.raw")
    single = spectrum.harmonics_dbc(time, difference, low * BASE_FREQUENCY, settle)
    time, difference, _ = drain_currents(Path(folder) / "two.raw")
    two = spectrum.intermod_dbc(time, difference, BASE_FREQUENCY, low, high, settle)
    return {
        "hd3_single_dbc": single[3],
        "im3_dbc": two["im3_dbc"],
        "im3_over_hd3_db": two["im3_dbc"] - single[3],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="distortion figures of a pair bench's run folder")
    parser.add_argument("bench", choices=("hd", "im3"))
    parser.add_argument("folder", nargs="?", help="the run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    measure = hd_figures if args.bench == "hd" else im3_figures

    # exit 2 without a folder, as argparse does on its own usage errors
    arguments = [] if args.folder is None else [args.folder]
    return post.main(measure, SpectrumError, arguments, no_folder_status=2)


if __name__ == "__main__":
    sys.exit(main())
