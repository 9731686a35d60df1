"""Inner tap rows and cells drawn without their ring"""

import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from drape.taps import LATCHUP_REACH, choose_taps, farthest_from_ties, stack_rows, tap_choices

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"


def layer(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("count, first", [(1, []), (2, [1]), (3, [1, 2]), (4, [2]), (5, [2, 3]), (6, [3])])
def test_tap_choices_are_symmetric(count, first):
    # no tap first, then the fewest taps about the middle
    choices = tap_choices(count)
    print(f"{count} rows: {choices}")
    assert choices[0] == []
    assert choices[1:2] == ([first] if first else [])
    for gaps in choices:
        assert sorted(count - gap for gap in gaps) == gaps
    assert [len(gaps) for gaps in choices] == sorted(len(gaps) for gaps in choices)


@pytest.mark.parametrize("span, ties, expected", [
    ((10, 20), [(-5, 0), (100, 105)], 20),
    ((40, 60), [(-5, 0), (100, 105)], 50),
    ((80, 90), [(-5, 0), (100, 105)], 20),
    ((10, 20), [(100, 105), (-5, 0)], 20),
    ((10, 20), [(-5, 0)], float("inf")),
    ((10, 20), [(30, 35)], float("inf")),
], ids=["near_below", "middle", "near_above", "ties_swapped", "none_above", "none_below"])
def test_farthest_from_ties(span, ties, expected):
    found = farthest_from_ties(span, ties)
    print(f"span {span}, ties {ties}: {found}")
    assert found == expected


@pytest.mark.parametrize("reaches, chosen, reach", [
    ({(): LATCHUP_REACH}, [], LATCHUP_REACH),
    ({(): LATCHUP_REACH + 1, (2,): LATCHUP_REACH}, [2], LATCHUP_REACH),
    ({(): LATCHUP_REACH + 1, (2,): LATCHUP_REACH + 1, (1, 3): 9000}, [1, 3], 9000),
    ({(): 30000, (2,): 21000, (1, 3): 25000, (1, 2, 3): 20001}, None, 20001),
    ({(): 30000, (2,): 20001, (1, 3): 25000, (1, 2, 3): 26000}, None, 20001),
], ids=["at_limit", "just_past", "second_choice", "none_least_last", "none_least_first"])
def test_choose_taps_takes_the_first_within_reach(reaches, chosen, reach):
    # four rows: no tap, the middle gap, the two outer gaps, all three
    tried = []

    def reach_of(gaps):
        tried.append(gaps)
        return reaches[tuple(gaps)]

    found = choose_taps(4, reach_of)
    print(f"tried {tried}: {found}")
    assert found == (chosen, reach)


def test_stack_rows_puts_taps_in_gaps():
    # three rows of 10 below and 20 above their origins, 5 apart, a tap of 3 with 2 clearance in gap 1
    origins, spans = stack_rows([(10, 20)] * 3, [1], 5, 2, 3)
    print(f"origins {origins}, taps {spans}")
    assert origins == [10, 30 + 2 + 3 + 2 + 10, 47 + 20 + 5 + 10]
    assert spans == [(32, 35)]


def test_tall_array_has_a_tap_row_in_its_middle_gap():
    # the built four-row PMOS array of 10 um fingers, taller than LU.a reaches from its ring
    layout, cell = read(BUILT / "device_array_tall.gds")
    activ, psd, nwell = (layer(layout, cell, number) for number in (1, 14, 31))
    taps = ((activ & nwell) - psd).merged()
    inner = [polygon.bbox() for polygon in taps.each() if polygon.holes() == 0]
    rows = sorted({(polygon.bbox().bottom, polygon.bbox().top) for polygon in (activ & psd).merged().each()})
    height = (rows[-1][1] - rows[0][0]) * layout.dbu
    print(f"device Activ {height:.2f} um tall in rows {rows}, inner taps {inner}")
    assert len(rows) == 4 and height > 2 * LATCHUP_REACH / 1000
    assert len(inner) == 1
    assert rows[1][1] < inner[0].bottom and inner[0].top < rows[2][0]
    summary = json.loads((ROOT / "build" / "layout" / "device_array_tall.json").read_text())
    assert summary["tap_rows"] == 1


@pytest.mark.parametrize("name", ["device_array", "pair_cc2d", "device_row", "device_row_pair_p"])
def test_short_array_has_no_tap_row(name):
    summary = json.loads((ROOT / "build" / "layout" / f"{name}.json").read_text())
    print(f"{name}: {summary['tap_rows']} tap rows")
    assert summary["tap_rows"] == 0


def test_finger_too_long_for_any_tap_is_refused(tmp_path, catalogue_step):
    # one row of 50 um fingers leaves its middle 25 um from the ring
    settings = ["w=100u", "ng=2", "rows=A"]
    result = catalogue_step([" ".join(["device_array", *settings])], tmp_path / "catalogue")
    assert result.returncode == 0, result.stderr
    command = [str(ROOT / ".venv-laygo2/bin/python"), "-m", "drape.build", "--catalogue", str(tmp_path / "catalogue"),
               "--out", str(tmp_path / "layout"), "device_array"]
    for setting in settings:
        command += ["--set", setting]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(built.stderr.strip())
    assert built.returncode == 2
    assert re.search(r"device_array: a finger of 50 um leaves its diffusion [\d.]+ um from the nearest tap, "
                     r"over the 20 um of LU.a and LU.b; use narrower fingers", built.stderr)
    assert not (tmp_path / "layout").exists()


@pytest.mark.parametrize("name, well", [("pair_abba", False), ("pair_cc2d", True)])
def test_cell_without_ring_keeps_a_metal_frame(tmp_path, catalogue_step, realise, name, well):
    # draw the cell with ring=false
    assert catalogue_step([name], tmp_path / "catalogue").returncode == 0
    command = [str(ROOT / ".venv-laygo2/bin/python"), "-m", "drape.build", "--catalogue", str(tmp_path / "catalogue"),
               "--out", str(tmp_path), name, "--set", "ring=false"]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    assert realise(tmp_path / f"{name}.json", tmp_path / f"{name}.gds").returncode == 0

    # no tap diffusion, one Metal1 loop labelled B around the devices, and the n-well of a PMOS cell
    layout, cell = read(tmp_path / f"{name}.gds")
    activ, psd, nwell, metal = (layer(layout, cell, number) for number in (1, 14, 31, 8))
    taps = ((activ & psd) - nwell) if not well else ((activ & nwell) - psd)
    loops = [polygon for polygon in metal.each() if polygon.holes() == 1]
    labels = [shape.text.string for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    print(f"{name} ring=false: {taps.count()} tap polygons, {len(loops)} Metal1 loops, labels {labels}, "
          f"n-well {'present' if not nwell.is_empty() else 'absent'}")
    assert taps.is_empty()
    assert len(loops) == 1
    hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
    assert (activ - hole).is_empty()
    assert "B" in labels
    assert nwell.is_empty() != well
