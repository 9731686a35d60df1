"""Shared test fixtures"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

sys.path.insert(0, str(ROOT))

from drape.bench import state  # noqa: E402

# a held operating point of the buffer at tt, as the decks echo it
HELD_SUPPLY_A = 0.000215984
HELD_OUTPUT_V = 1.64989

# each way unhold spoils the holds of a run
UNHELD = ["no_hold", "supply_moved"]


STEP_PYTHON = {"drape.build": ".venv-laygo2/bin/python", "drape.netlist": ".venv/bin/python"}


def run_step(module, catalogue, out, cell, settings, cwd=ROOT):
    """Run drape.build or drape.netlist on one cell with --set settings, from the package in cwd."""
    command = [str(ROOT / STEP_PYTHON[module]), "-m", module, "--catalogue", str(catalogue), "--out", str(out), cell]
    for setting in settings:
        command += ["--set", setting]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="session")
def kit_library():
    """Register the kit's SG13_dev library, so a GDS read restores its PCells."""
    import klayout.db as db

    # load the library as the kit's autorun macro does
    sys.path.append(str(KLAYOUT_PATH / "python"))
    sys.path.append(str(KLAYOUT_PATH / "python" / "pycell4klayout-api" / "source" / "python"))
    import sg13g2_pycell_lib  # noqa: F401

    if "SG13_dev" not in db.Library.library_names():
        pytest.fail(f"library SG13_dev did not load from {KLAYOUT_PATH}")
    return "SG13_dev"


@pytest.fixture(scope="session")
def realise():
    """Run the realise step on a layout JSON and return the finished process."""

    def run(layout_json, gds):
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=tempfile.mkdtemp())
        command = [
            "klayout", "-zz", "-r", str(ROOT / "layout" / "realize.py"),
            "-rd", f"layout_json={layout_json}", "-rd", f"gds={gds}",
        ]
        print(f"realise: {Path(layout_json).name} -> {gds}")
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)

    return run


@pytest.fixture(scope="session")
def catalogue_step():
    """Run the catalogue step for some cell requests into a folder."""

    def run(requests, out):
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=tempfile.mkdtemp())
        command = [
            "klayout", "-zz", "-r", str(ROOT / "layout" / "catalogue.py"),
            "-rd", f"root={ROOT}", "-rd", f"out={out}", "-rd", f"cells={';'.join(requests)}",
        ]
        print(f"catalogue: {requests} -> {out}")
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    return run


def run_deck(folder, text):
    """Run a deck with ngspice in batch mode beside the kit's .spiceinit, on one thread; any error fails."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"ngspice: {folder / 'deck.sp'}")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"\berror\b|too small", log, re.I), log[-2000:]
    return log


def read_figures(log, names, error=ValueError):
    """Each named figure printed as "name = number" once, as a finite number; anything else raises error."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise error(f"{match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value) or match[1] in found:
            raise error(f"{match[1]} is not finite or is repeated: {line.strip()!r}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"no figure {', '.join(missing)}")
    return found


def read_held_values(log, names, holds, error=ValueError):
    """The named values that a bench's log prints as "value NAME NUMBER", once its holds are confirmed."""
    state.confirm(log, holds)
    values = state.read_values(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"no figure {', '.join(missing)}")
    return {name: values[name] for name in names}


# held operating points of synthetic runs

def hold_line(label, supply=(HELD_SUPPLY_A, HELD_SUPPLY_A), output=(HELD_OUTPUT_V, HELD_OUTPUT_V), window="10e-6"):
    """A hold line as a bench deck echoes it: the supply current and the output at the start and end of the hold."""
    return (f"hold {label}: window_s {window} supply_a {supply[0]:.9g} {supply[1]:.9g} "
            f"output_v {output[0]:.9g} {output[1]:.9g}")


def unhold(path, how, label):
    """Drop every hold line of a run.log, or move the supply current of the hold of label by 5 %.

    Returns the phrases that the post's error must hold.
    """
    log = path.read_text()
    if how == "no_hold":
        path.write_text("".join(line for line in log.splitlines(keepends=True) if not line.startswith("hold ")))
        return (f"{label.split()[0]} at ", "0 hold lines", "not confirmed")
    if how == "supply_moved":
        assert log.count(hold_line(label)) == 1, f"no hold {label!r} in {path}"
        path.write_text(log.replace(hold_line(label), hold_line(label, supply=(HELD_SUPPLY_A, HELD_SUPPLY_A * 1.05))))
        return (f"{label} at ", "not held", "supply current")
    raise ValueError(f"no way to unhold a run called {how!r}")


def check_unheld(main, folder, capsys, how, label):
    """Check that a post passes a good run, and fails it with no figure once unhold has spoiled its holds."""
    assert main([str(folder)]) == 0, capsys.readouterr().err
    capsys.readouterr()
    says = unhold(folder / "run.log", how, label)
    code = main([str(folder)])
    out, err = capsys.readouterr()
    print(f"{how} ({label}): exit {code}, {err.strip()}")
    assert code == 1 and out == "", out
    assert all(phrase in err for phrase in says), err
