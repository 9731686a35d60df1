"""Planted generator faults that the own layout checks must catch"""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
CATALOGUE = ROOT / "build" / "catalogue"


def build_copy(tmp_path, patch, cell, realise, settings=()):
    """Patch a copy of the generators and draw one cell from the built catalogue."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "drape", copy / "drape", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        print(f"patch: {patch}")
        applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True,
                                 text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    # place and route with the copy, then realise with the project's own step
    assert (CATALOGUE / ".done").is_file(), "build/catalogue is missing: run make build first"
    out = tmp_path / "layout"
    command = [str(ROOT / ".venv-laygo2/bin/python"), "-m", "drape.build", "--catalogue", str(CATALOGUE),
               "--out", str(out), cell]
    for setting in settings:
        command += ["--set", setting]
    built = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    done = realise(out / f"{cell}.json", out / f"{cell}.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    return out / f"{cell}.gds"


def run_checks(gds, check):
    command = [sys.executable, "-m", "drape.checks", str(gds), "--check", check]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("patch, cell, settings, check", [
    (None, "mirror_n1to4", [], "centroid"),
    ("mirror_abbbb.patch", "mirror_n1to4", [], "centroid"),
    (None, "pair_abba", [], "dummies"),
    ("dummy_removed.patch", "pair_abba", [], "dummies"),
    (None, "cap_cmim_array_decoupling", ["count=2"], "centroid"),
    ("cap_aabb.patch", "cap_cmim_array_decoupling", ["count=2"], "centroid"),
    ("cap_aabb.patch", "cap_cmim_array_decoupling", [], "centroid"),
    (None, "rppd_array", [], "dummies"),
    ("rppd_dummy_removed.patch", "rppd_array", [], "dummies"),
    ("rppd_dummy_removed.patch", "rppd_array_bias", [], "dummies"),
    (None, "device_array_tall", [], "latchup"),
    ("tap_row_removed.patch", "device_array_tall", [], "latchup"),
    (None, "device_row_pair_p", [], "centroid"),
    ("split_unmirrored.patch", "device_row_pair_p", [], "centroid"),
], ids=["mirror_clean", "mirror_abbbb", "pair_clean", "dummy_removed", "caps_clean", "caps_aabb",
        "caps_aaaa_bbbb", "rppd_clean", "rppd_dummy_removed", "rppd_bias_dummy_removed", "tall_clean",
        "tap_row_removed", "row_split_clean", "split_unmirrored"])
def test_planted_fault(tmp_path, realise, patch, cell, settings, check):
    gds = build_copy(tmp_path, patch, cell, realise, settings)
    result = run_checks(gds, check)

    # the clean copy passes and the faulted one fails with a violation, not a crash
    if patch is None:
        assert result.returncode == 0
    else:
        assert result.returncode == 1
        assert f"VIOLATION {check}: {cell}:" in result.stdout
