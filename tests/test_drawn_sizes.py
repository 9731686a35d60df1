"""Sizes that must be drawn"""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_step

CHECKS = ("centroid", "dummies", "ring", "latchup", "spacing")
RESULTS = ("PASS", "FAIL", "VIOLATION", "N/A", "CANNOT RUN")
LEAN = ("device_array", ["w=2.2u", "l=0.5u", "ng=2", "rows=AB/BA"])


def read_sizes(path):
    """Each size of a data file as its cell and its settings, with # starting a comment."""
    sizes = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            sizes.append((words[0], words[1:]))
    return sizes


DRAWN = read_sizes(CASES / "sizes" / "drawn.txt")


@pytest.fixture(scope="module")
def catalogue(tmp_path_factory, catalogue_step):
    # describe every size in one catalogue run
    folder = tmp_path_factory.mktemp("drawn") / "catalogue"
    result = catalogue_step([" ".join([cell, *settings]) for cell, settings in DRAWN], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def draw(package, catalogue, out, cell, settings, realise):
    """Place and route one size with the drape package in a folder, then realise it."""
    built = run_step("drape.build", catalogue, out, cell, settings, cwd=package)
    print(f"{cell} {' '.join(settings)}: {built.stdout.strip() or built.stderr.strip()}")
    assert built.returncode == 0, built.stdout + built.stderr
    done = realise(out / f"{cell}.json", out / f"{cell}.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    return out / f"{cell}.gds"


def run_checks(gds, settings):
    command = [sys.executable, "-m", "drape.checks", str(gds)]
    for setting in settings:
        command += ["--set", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith(RESULTS)))
    print(f"checks: exit {result.returncode}")
    return result


@pytest.mark.parametrize("cell, settings", DRAWN, ids=["-".join([cell, *settings]) for cell, settings in DRAWN])
def test_size_is_drawn_and_checked(tmp_path, catalogue, realise, cell, settings):
    # draw the size and run every check on it
    gds = draw(ROOT, catalogue, tmp_path / "layout", cell, settings, realise)
    result = run_checks(gds, settings)

    # require each of the five checks to run and pass
    assert result.returncode == 0, result.stdout + result.stderr
    for check in CHECKS:
        assert f"PASS {check}: {cell}," in result.stdout, f"{check} did not pass on {cell} {settings}"


def test_label_off_track_is_caught(tmp_path, catalogue, realise):
    # patch a copy of the generators to put the labels back left of the columns
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "drape", copy / "drape", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "label_off_track.patch"
    print(f"patch: {patch.name}")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # draw the lean array with the copy and check it with the project's own checks
    assert LEAN in DRAWN, "the catalogue holds only the sizes of drawn.txt"
    cell, settings = LEAN
    gds = draw(copy, catalogue, tmp_path / "layout", cell, settings, realise)
    result = run_checks(gds, settings)

    # expect the checks that trace nets to stop at the label off its track
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"CANNOT RUN centroid: {cell}: label DA at " in result.stdout
    assert "lands on no Metal2" in result.stdout
