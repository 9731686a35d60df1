"""Passive arrays: sizes, patterns, netlists and layouts"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_step
from drape.cells import CellError
from drape.library import make_cell
from drape.netlist import cell_lines
from drape.passives import cap_cmim_array, centroid_rows, rppd_array

ROOT = Path(__file__).resolve().parents[1]


def centroid(rows, letter):
    places = [(r, c) for r, row in enumerate(rows) for c, slot in enumerate(row) if slot == letter]
    return sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places)


@pytest.mark.parametrize("generator, settings, message", [
    (cap_cmim_array, {"w": 1.1}, r"w = 1.1 is not a length of 1.14 um or more"),
    (cap_cmim_array, {"l": float("nan")}, r"l = nan is not a length"),
    (cap_cmim_array, {"w": True}, r"w = True is not a length"),
    (cap_cmim_array, {"w": 20.003}, r"w = 20.003 um is not a multiple of 5 nm"),
    (cap_cmim_array, {"w": 1.14, "l": 1.14}, r"1\.14 by 1\.14 um has 1\.2996 um2 of MIM, below the kit's least 1\.3 um2 \(MIM\.f\)"),
    (cap_cmim_array, {"count": 0}, r"count = 0 is not a whole number of 1 or more"),
    (cap_cmim_array, {"columns": 0}, r"columns = 0 is not a whole number of 1 or more"),
    (cap_cmim_array, {"capacitors": 3}, r"capacitors = 3: an array holds 1 capacitor or 2"),
    (cap_cmim_array, {"capacitors": 2, "count": 3}, r"count = 3: two capacitors in common centroid need an even"),
    (cap_cmim_array, {"capacitors": 2, "count": 4, "columns": 3}, r"the 8 units of two capacitors .* rows of 3"),
    (cap_cmim_array, {"kit": "nokit"}, r"kit 'nokit' is not supported"),
    (rppd_array, {"w": 0.45}, r"w = 0.45 is not a length of 0.5 um or more"),
    (rppd_array, {"l": 0.495}, r"l = 0.495 is not a length of 0.5 um or more"),
    (rppd_array, {"l": 10.002}, r"l = 10.002 um is not a multiple of 5 nm"),
    (rppd_array, {"count": 0}, r"count = 0 is not a whole number"),
    (rppd_array, {"count": 2.0}, r"count = 2.0 is not a whole number"),
    (rppd_array, {"kit": "nokit"}, r"kit 'nokit' is not supported"),
], ids=lambda value: getattr(value, "__name__", None) if callable(value) else None)
def test_bad_size_refused(generator, settings, message):
    with pytest.raises(CellError, match=message) as error:
        generator(**settings)
    print(f"{generator.__name__} {settings}: {error.value}")


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.3, 1.0 + 0.14)])
def test_least_area_is_kept(w, l):
    # just above the kit's 1.3 um2, and a unit whose side alone is below the least side
    if l < 1.14:
        with pytest.raises(CellError, match="is not a length of 1.14 um"):
            cap_cmim_array(w=w, l=l)
        return
    cell = cap_cmim_array(w=w, l=l)
    print(f"{w} by {l} um: {cell.unit.w * cell.unit.l:.4f} um2")
    assert cell.unit.w * cell.unit.l >= 1.3


@pytest.mark.parametrize("setting, message", [
    ("columns=two", r"columns = 'two' is not a whole number"),
    ("count=4.5", r"count = '4.5' is not a whole number"),
    ("w=big", r"w = 'big' is not a length in um"),
    ("rows=AB", r"unknown parameter 'rows' of cap_cmim_array"),
])
def test_bad_setting_names_parameter(setting, message):
    with pytest.raises(CellError, match=message):
        make_cell("cap_cmim_array", [setting])


@pytest.mark.parametrize("count, columns", [(2, 4), (2, 2), (2, 1), (4, 4), (4, 2), (4, 8), (6, 4), (6, 3), (8, 4)])
def test_two_capacitors_share_a_centroid(count, columns):
    rows = centroid_rows(count, columns)
    text = " / ".join("".join(row) for row in rows)
    print(f"count {count}, columns {columns}: {text}")
    assert all(len(row) == columns for row in rows)
    assert [sum(row.count(letter) for row in rows) for letter in "AB"] == [count, count]
    assert centroid(rows, "A") == pytest.approx(centroid(rows, "B"), abs=1e-12)


def test_default_patterns():
    assert make_cell("cap_cmim_array").rows == (("A", "A"), ("A", "A"))
    assert make_cell("cap_cmim_array_decoupling").pattern_text == "A B A B / B A B A"
    assert make_cell("cap_cmim_array", ["count=2", "columns=4", "capacitors=2"]).pattern_text == "A B B A"
    assert make_cell("cap_cmim_array", ["count=3"]).rows == (("A", "A"), ("A",))
    assert make_cell("rppd_array_bias").pattern_text == "D R R R R D"


def test_capacitor_netlist_puts_the_top_plate_first():
    lines = [line for line in cell_lines(make_cell("cap_cmim_array")) if line.startswith("X")]
    print("\n".join(lines))
    assert lines == [f"XC{index} PLUS MINUS cap_cmim w=20u l=21u" for index in range(1, 5)]

    lines = [line for line in cell_lines(make_cell("cap_cmim_array_decoupling")) if line.startswith("X")]
    assert sorted(line.split()[1] for line in lines) == ["PLUS_A"] * 4 + ["PLUS_B"] * 4
    assert all(line.split()[2:4] == ["MINUS", "cap_cmim"] for line in lines)
    assert cell_lines(make_cell("cap_cmim_array_decoupling"))[2] == ".subckt cap_cmim_array_decoupling PLUS_A PLUS_B MINUS"


def test_resistor_netlist_runs_from_p_to_n():
    lines = cell_lines(make_cell("rppd_array_bias"))
    print("\n".join(lines))
    body = [line.split() for line in lines if line.startswith("X")]
    assert [(words[1], words[2], words[3]) for words in body] == [
        ("P", "n1", "B"), ("n1", "n2", "B"), ("n2", "n3", "B"), ("n3", "N", "B")]
    assert all(words[4:] == ["rppd", "w=1u", "l=16.15u"] for words in body)
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in lines)


def build(catalogue, out, cell, settings):
    return run_step("drape.build", catalogue, out, cell, settings)


SWEEP = [
    ("cap_cmim_array", ["w=5u", "l=7.5u", "count=3"]),
    ("cap_cmim_array", ["w=5u", "l=5u", "count=6", "columns=3"]),
    ("cap_cmim_array_decoupling", ["w=10u", "l=10u", "count=2", "columns=1"]),
    ("cap_cmim_array_decoupling", ["w=8u", "l=6u", "count=6", "columns=4"]),
    ("rppd_array", ["w=0.5u", "l=0.5u"]),
    ("rppd_array", ["w=2u", "l=5u", "count=2"]),
    ("rppd_array_bias", ["w=0.5u", "l=2u", "count=3"]),
]


def test_size_sweep_builds_and_passes_own_checks(tmp_path, catalogue_step, realise):
    # describe every size in one catalogue run
    requests = [" ".join([name, *settings]) for name, settings in SWEEP]
    result = catalogue_step(requests, tmp_path / "catalogue")
    assert result.returncode == 0, result.stderr

    # place, route, realise and check each
    for index, (name, settings) in enumerate(SWEEP):
        out = tmp_path / f"size{index}"
        built = build(tmp_path / "catalogue", out, name, settings)
        print(f"{name} {settings}: {built.stdout.strip() or built.stderr.strip()}")
        assert built.returncode == 0, built.stderr
        data = json.loads((out / f"{name}.json").read_text())
        assert len(data["instances"]) == sum(len(row) for row in data["rows"])
        done = realise(out / f"{name}.json", out / f"{name}.gds")
        assert done.returncode == 0, done.stderr
        checked = subprocess.run([sys.executable, "-m", "drape.checks", str(out / f"{name}.gds")], cwd=ROOT,
                                 capture_output=True, text=True, timeout=300,
                                 env=dict(os.environ, PYTHONPATH=str(ROOT)))
        print(checked.stdout.splitlines()[-1])
        assert checked.returncode == 0, checked.stdout + checked.stderr


def test_narrow_top_plate_is_refused(tmp_path, catalogue_step):
    # the kit's 2 um unit has a top plate of 1.26 um, below TopMetal1's least width
    result = catalogue_step(["cap_cmim_array w=2u l=2u"], tmp_path / "catalogue")
    assert result.returncode == 0, result.stderr
    built = build(tmp_path / "catalogue", tmp_path / "out", "cap_cmim_array", ["w=2u", "l=2u"])
    print(built.stderr.strip())
    assert built.returncode == 2
    assert "top plate of a 2 by 2 um cap_cmim 1.26 by 1.26 um, narrower than the least TopMetal1 width" in built.stderr
    assert not (tmp_path / "out").exists()


def test_missing_catalogue_entry_is_refused(tmp_path):
    built = build(tmp_path / "empty", tmp_path / "out", "rppd_array", [])
    print(built.stderr.strip())
    assert built.returncode == 2
    assert "catalogue entry" in built.stderr and "rppd_w1u_l15.8u.json is missing" in built.stderr


def test_garbled_catalogue_entry_is_refused(tmp_path):
    (tmp_path / "cat").mkdir()
    (tmp_path / "cat" / "cmim_w20u_l21u.json").write_text(json.dumps({"library": "SG13_dev", "pcell": "cmim"}))
    built = build(tmp_path / "cat", tmp_path / "out", "cap_cmim_array", [])
    print(built.stderr.strip())
    assert built.returncode == 2
    assert "has no 'params'" in built.stderr
