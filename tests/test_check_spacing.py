"""Wide-metal spacing check tests"""

from pathlib import Path

import klayout.db as db
import pytest

from drape.checks.__main__ import main
from drape.checks.gds import Gds
from drape.checks.spacing import check
from layout_case import load_case, write_gds

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"
STEP = 0.001

# base case and layers per rule; the wide line (shape 0) is just past the width, its neighbour
# (shape 1) sits at the limit over a run just above the threshold
RULES = [
    ("spacing_m1", ["Metal1"]),
    ("spacing_m2", ["Metal2", "Metal3", "Metal4", "Metal5"]),
    ("spacing_wide10", ["Metal1", "Metal3"]),
    ("spacing_tm2", ["TopMetal2"]),
]

# name, moves and violations expected
VARIANTS = [
    ("space at limit", [], 0),
    ("space outside", [(1, STEP, 0, STEP, 0)], 0),
    ("space inside", [(1, -STEP, 0, -STEP, 0)], 1),
    ("width at threshold", [(0, STEP, 0, 0, 0), (1, -STEP, 0, -STEP, 0)], 0),
    ("run at threshold", [(1, -STEP, 0, -STEP, -STEP)], 0),
]


def on_layer(case, layer):
    """The case with every box moved to one layer."""
    return dict(case, shapes=[[layer, *shape[1:]] for shape in case["shapes"]])


def mirrored(case, moves):
    """The case and its moves mirrored about x = 0, so left and right swap."""
    shapes = [[layer, -x1, y0, -x0, y1] for layer, x0, y0, x1, y1 in case["shapes"]]
    return dict(case, shapes=shapes), [(index, -dx1, dy0, -dx0, dy1) for index, dx0, dy0, dx1, dy1 in moves]


def run_case(case, moves, side, tmp_path):
    """Write a case with the wide line on one side and return its violations."""
    if side == "right":
        case, moves = mirrored(case, moves)
    gds = Gds(write_gds(case, tmp_path / f"{case['cell']}.gds", moves))
    violations = check(gds, [])
    print(f"{case['cell']} {side}: {len(violations)} violations")
    return violations


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("variant", VARIANTS, ids=[variant[0] for variant in VARIANTS])
@pytest.mark.parametrize("name,layer", [(name, layer) for name, layers in RULES for layer in layers])
def test_limits(name, layer, variant, side, tmp_path):
    label, moves, expected = variant
    violations = run_case(on_layer(load_case(name), layer), moves, side, tmp_path)
    assert len(violations) == expected, f"{name} on {layer}, {label}, wide line on the {side}: {violations}"


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name,moves,expected", [
    ("spacing_m1_short_wide", [], 1),
    ("spacing_m1_short_wide", [(0, 0, 0, 0, -STEP)], 0),
    ("spacing_m1_two_wide", [], 1),
    ("spacing_m1_two_wide", [(1, STEP, 0, STEP, 0)], 0),
    ("spacing_m1_notch", [], 1),
    ("spacing_m1_notch", [(1, 0, 0, STEP, 0), (2, STEP, 0, STEP, 0)], 0),
    ("spacing_m1_comb", [], 0),
    ("spacing_m1_comb", [(2, -STEP, 0, 0, 0)], 2),
], ids=["short wide line", "short wide line at run", "two wide", "two wide at limit", "notch", "notch at limit",
        "comb of narrow fingers", "comb with a wide finger"])
def test_shapes(name, moves, expected, side, tmp_path):
    violations = run_case(load_case(name), moves, side, tmp_path)
    assert len(violations) == expected, f"{name}, wide line on the {side}: {violations}"


@pytest.mark.parametrize("side", ["left", "right"])
def test_nearer_side_is_named(side, tmp_path):
    # the wide line has 0.221 um on its left and 0.219 um on its right; mirrored, the other way round
    violations = run_case(load_case("spacing_m1_between"), [], side, tmp_path)
    assert len(violations) == 1
    assert "space 0.219 um" in violations[0]
    place = "(0.722, " if side == "left" else "(-0.941, "
    assert place in violations[0], violations[0]


def test_message_names_width_and_run(tmp_path):
    # the place takes in the ends of the wide edge that lie within 5 um of the neighbour's corners
    violations = run_case(load_case("spacing_tm2"), [(1, -STEP, 0, -STEP, 0)], "left", tmp_path)
    assert violations == ["TM2.bR TopMetal2 at (5.001, 1.900)-(10.000, 52.101): space 4.999 um < 5.0 um "
                          "beside a line 5.001 um wide over a run of 50.001 um"]


@pytest.mark.parametrize("bound,value,reported", [
    ("min", 1000, True), ("min", 1001, False), ("max", 1000, False), ("max", 1001, True),
])
def test_klayout_projection_bounds(bound, value, reported):
    # two lines 0.2 um apart facing over exactly 1 um
    region = db.Region()
    region.insert(db.Box(0, 0, 500, 1000))
    other = db.Region(db.Box(700, 0, 900, 1000))
    limits = (value, None) if bound == "min" else (None, value)
    pairs = region.separation_check(other, 220, False, db.Region.Euclidian, None, *limits, False)
    print(f"{bound}_projection {value} on a run of 1000: {pairs.count()} pairs")
    assert (pairs.count() > 0) == reported


def test_built_cells_pass():
    paths = sorted(BUILT.glob("*.gds"))
    assert paths, f"no GDS in {BUILT}; build the cells first"
    failed = {}
    for path in paths:
        print(f"reading {path}")
        violations = check(Gds(path), [])
        if violations:
            failed[path.name] = violations
    assert not failed, failed


def test_cannot_run(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(7, 250, 3)) * 20)
    no_metal = write_gds(load_case("spacing_no_metal"), tmp_path / "no_metal.gds")

    for path, reason in [(tmp_path / "missing.gds", "no such GDS file"), (empty, "empty"),
                         (junk, "cannot be read as GDS"), (no_metal, "nothing to check")]:
        code = main([str(path), "--check", "spacing"])
        output = capsys.readouterr().out
        with capsys.disabled():
            print(f"{path.name}: exit {code}, {output.splitlines()[-2]}")
        assert code == 2
        assert "CANNOT RUN spacing" in output and reason in output
