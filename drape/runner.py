"""ngspice runs through spicelib, for the study and the sizing"""

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from drape import spectrum

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
EXTRACTED = Path("build/extracted")

# spicelib's default ngbehavior=kiltpsa misreads the kit's `.lib FILE SECTION` lines
NGspiceSimulator.set_compatibility_mode(None)


class StudyError(RuntimeError):
    """A study run that failed or gave nothing to read."""


def header(title, cell="pair_abba", process="tt", temp=27, vdd=3.3, seed=None, res="typ"):
    """Title, models, temperature and supply of a study deck; a seed turns on the kit's mismatch models."""
    mismatch = "_mismatch" if seed is not None else ""
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing: run signoff extract first (make study does)")
    lines = [
        f"* {title}",
        f".lib cornerMOShv.lib mos_{process}{mismatch}",
        f".lib cornerRES.lib res_{res}{mismatch}",
        f".include {netlist.resolve()}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def run_one(name, deck, folder):
    """Run one deck in a worker's folder and return its raw file."""
    path = (folder / f"{name}.sp").resolve()
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    code = NGspiceSimulator.run(path, cwd=folder, exe_log=True)
    log = path.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|too small|aborted", line, re.I)]
    raw = path.with_suffix(".raw")
    if code != 0 or errors or not raw.is_file():
        raise StudyError(f"{path}: ngspice exit {code}: {' | '.join(errors)[-300:] or 'no raw file'}")
    return raw


def run_all(decks, folder, workers=None):
    """Run {name: deck} on workers, each in its own folder on one thread, and return {name: raw file}."""
    folder = Path(folder)
    workers = max(1, min(workers or os.cpu_count() or 1, len(decks)))
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["PDK_ROOT"] = str(PDK_ROOT)
    places = []
    for index in range(workers):
        place = folder / f"worker_{index}"
        place.mkdir(parents=True, exist_ok=True)
        # ngspice runs two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
        shutil.copy(NGSPICE / ".spiceinit", place / ".spiceinit")
        with open(place / ".spiceinit", "a") as init:
            init.write("\nset num_threads=1\n")
        places.append(place)

    # deal the decks out in turn, so each worker runs its share one after another
    names = sorted(decks)
    shares = [names[index::workers] for index in range(workers)]

    def work(index):
        return {name: run_one(name, decks[name], places[index]) for name in shares[index]}

    print(f"study: {len(decks)} runs on {workers} workers in {folder}")
    raws = {}
    with ThreadPoolExecutor(workers) as pool:
        for done in pool.map(work, range(workers)):
            raws.update(done)
    return raws


def read_transient(raw):
    """Vectors of a transient raw file, read strictly."""
    return spectrum.read_raw(raw)


def read_sweep(raw):
    """Vectors of a DC sweep raw file, by lower-case name."""
    try:
        data = RawRead(str(raw), verbose=False)
    except Exception as error:  # spicelib raises several kinds on a bad file
        raise StudyError(f"cannot read {raw}: {error}") from None
    return {name.lower(): data.get_wave(name) for name in data.get_trace_names()}
