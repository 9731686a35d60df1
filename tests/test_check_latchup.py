"""Latch-up checks LU.a and LU.b"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from drape.checks import latchup
from drape.checks.__main__ import not_applicable
from drape.checks.gds import Gds
from layout_case import cannot_run_input, load_case, write_gds

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
CELLS = ("pair_abba", "pair_abba_4units", "pair_cc2d", "mirror_n1to4", "mirror_p1to4", "device_array")
# cells without N+ Activ outside NWell: the PMOS cells, and the resistors with their diffusion in the ptap ring alone
NO_NPLUS = ("pair_cc2d", "mirror_p1to4", "rppd_array", "rppd_array_bias")
# cells with P+ Activ in NWell, where LU.a has something to check
PMOS = ("pair_cc2d", "mirror_p1to4")
CASES = {name: load_case(name)["variants"]
         for name in ("latchup_x", "latchup_y", "latchup_diagonal", "latchup_between", "latchup_two", "latchup_well_x",
                      "latchup_well_y", "latchup_well_diagonal", "latchup_well_two", "latchup_both")}
WORST = re.compile(r"worst distance ([\d.]+) um from N\+ Activ at (\(.*?\)-\(.*?\))")
WORST_WELL = re.compile(r"worst distance ([\d.]+) um from P\+ Activ in NWell at (\(.*?\)-\(.*?\))")


def variant_gds(name, variant, folder):
    """Write one variant of a case: shapes dropped, added or moved."""
    case = load_case(name)
    change = case["variants"][variant]
    drop, add, moves = change.get("drop", []), change.get("add", []), change.get("moves", [])
    assert not (drop and moves), "a variant either drops or moves shapes, since a drop renumbers them"
    shapes = [shape for index, shape in enumerate(case["shapes"]) if index not in drop] + add
    return write_gds(dict(case, shapes=shapes), folder / f"{name}_{variant}.gds", moves)


def run_check(path, capsys):
    """Violations and the printed report of the check on one GDS."""
    violations = latchup.check(Gds(path), [])
    report = capsys.readouterr().out
    print(report, end="")
    return violations, report


def built_cells():
    """The cells named here and every built cell, less those that the library exempts from the check."""
    names = set(CELLS) | {path.stem for path in BUILT.glob("*.gds")}
    return sorted(name for name in names if "latchup" not in not_applicable(name))


@pytest.mark.parametrize("cell", built_cells())
def test_built_cell_is_tied(cell, capsys):
    # read the built cell and run the check
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing; build the cells first"
    violations, report = run_check(path, capsys)
    print(f"{cell}: {violations or 'every N+ and P+ area tied'}")
    assert violations == []

    # read the worst distance of each rule, or that it had nothing to check
    nplus, pplus = WORST.search(report), WORST_WELL.search(report)
    assert ("no N+ Activ outside NWell, nothing to check" in report) == (nplus is None)
    assert ("no P+ Activ in NWell, nothing to check" in report) == (pplus is None)
    for worst in (nplus, pplus):
        assert worst is None or float(worst.group(1)) <= latchup.LIMIT

    # hold the named cells to the diffusion that they are drawn with
    if cell in CELLS or cell in NO_NPLUS:
        assert (nplus is None) == (cell in NO_NPLUS)
    if cell in CELLS:
        assert (pplus is None) == (cell not in PMOS)


@pytest.mark.parametrize("name, variant", [(name, variant) for name, variants in CASES.items() for variant in variants])
def test_latchup_case(name, variant, tmp_path, capsys):
    # draw the variant, then compare violations and the worst distance
    expected = CASES[name][variant]
    violations, report = run_check(variant_gds(name, variant, tmp_path), capsys)
    print(f"{name} {variant}: {violations or 'every N+ and P+ area tied'}")
    if "violation" in expected:
        wanted = expected["violation"]
        for text in [wanted] if isinstance(wanted, str) else wanted:
            assert any(text in violation for violation in violations), f"no violation with {text!r}"
        assert len(violations) == expected.get("violations", len(violations))
    else:
        assert violations == []

    # compare the worst distance of each rule
    for key, pattern in (("worst", WORST), ("worst_well", WORST_WELL)):
        if key in expected:
            worst = pattern.search(report)
            assert float(worst.group(1)) == pytest.approx(expected[key], abs=0.0005)
            assert worst.group(2) == expected.get(f"{key}_at", worst.group(2))


def test_ring_cell_passes(tmp_path, capsys):
    # check a closed ptap ring around one N+ area
    case = load_case("ring_nmos")
    violations, report = run_check(write_gds(case, tmp_path / "ring_nmos.gds"), capsys)
    assert violations == []
    assert float(WORST.search(report).group(1)) == pytest.approx(3.0, abs=0.0005)
    assert "no P+ Activ in NWell, nothing to check" in report


def test_pmos_ring_cell_passes(tmp_path, capsys):
    # check an ntap ring in NWell around one P+ area, with no N+ Activ outside the well
    case = load_case("ring_pmos")
    violations, report = run_check(write_gds(case, tmp_path / "ring_pmos.gds"), capsys)
    assert violations == []
    assert "no N+ Activ outside NWell, nothing to check" in report
    assert float(WORST_WELL.search(report).group(1)) == pytest.approx(3.0, abs=0.0005)


@pytest.mark.parametrize("kind", ["missing", "empty", "junk", "truncated", "no_activ"])
def test_unreadable_input_cannot_run(kind, tmp_path):
    # run the command line on a bad input
    path = cannot_run_input(kind, tmp_path, "latchup_two")
    result = subprocess.run([sys.executable, "-m", "drape.checks", str(path), "--check", "latchup"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 2
    assert "CANNOT RUN latchup" in result.stdout
