"""Tap ring check"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from drape.checks import ring
from drape.checks.__main__ import not_applicable
from drape.checks.gds import Gds
from layout_case import cannot_run_input, load_case, write_gds

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
CELLS = ("pair_abba", "pair_abba_4units", "pair_cc2d", "mirror_n1to4", "mirror_p1to4", "device_array")
CASES = {name: load_case(name)["variants"] for name in ("ring_nmos", "ring_pmos", "ring_inner_tap")}
INNER = re.compile(r"ring: (\d+) inner tap pieces")


def variant_gds(name, variant, folder):
    """Write one variant of a case: shapes dropped, added or moved."""
    case = load_case(name)
    change = case["variants"][variant]
    drop, add, moves = change.get("drop", []), change.get("add", []), change.get("moves", [])
    assert not (drop and moves), "a variant either drops or moves shapes, since a drop renumbers them"
    shapes = [shape for index, shape in enumerate(case["shapes"]) if index not in drop] + add
    return write_gds(dict(case, shapes=shapes), folder / f"{name}_{variant}.gds", moves)


def built_cells():
    """The cells named here and every built cell, less those that the library exempts from the check."""
    names = set(CELLS) | {path.stem for path in BUILT.glob("*.gds")}
    return sorted(name for name in names if "ring" not in not_applicable(name))


@pytest.mark.parametrize("cell", built_cells())
def test_built_cell_has_closed_ring(cell):
    # read the built cell and run the check
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing; build the cells first"
    violations = ring.check(Gds(path), [])
    print(f"{cell}: {violations or 'closed ring'}")
    assert violations == []


@pytest.mark.parametrize("name, variant", [(name, variant) for name, variants in CASES.items() for variant in variants])
def test_ring_case(name, variant, tmp_path, capsys):
    # draw the variant and compare with the expected violation
    expected = CASES[name][variant]
    violations = ring.check(Gds(variant_gds(name, variant, tmp_path)), [])
    report = capsys.readouterr().out
    print(report, end="")
    print(f"{name} {variant}: {violations or 'closed ring'}")
    if "violation" in expected:
        assert any(expected["violation"] in violation for violation in violations), f"no violation with {expected['violation']!r}"
    else:
        assert violations == []

    # count the inner tap pieces
    if "inner" in expected:
        assert int(INNER.search(report).group(1)) == expected["inner"]


@pytest.mark.parametrize("kind", ["missing", "empty", "junk", "truncated", "no_activ"])
def test_unreadable_input_cannot_run(kind, tmp_path):
    # run the command line on a bad input
    path = cannot_run_input(kind, tmp_path, "ring_nmos")
    result = subprocess.run([sys.executable, "-m", "drape.checks", str(path), "--check", "ring"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 2
    assert "CANNOT RUN ring" in result.stdout
