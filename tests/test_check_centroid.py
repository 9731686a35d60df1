"""Centroid check on built cells and drawn cases"""

import copy
import subprocess
import sys
from pathlib import Path

import pytest

from drape.library import CELLS, make_cell
from drape.checks import centroid
from drape.checks.__main__ import not_applicable
from drape.checks.gds import CheckError, Gds
from layout_case import load_case, write_gds, write_variant

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
PAIR = [(("G1", "D1", "S"), ("G2", "D2", "S"))]
MIRROR = [(("IN", "IN", "S"), ("IN", "OUT", "S"))]
CAPACITORS = [(("PLUS_A",), ("PLUS_B",))]
RESISTORS = [(("PA", "N"), ("PB", "N"))]


def shape_at(case, layer, x, y):
    """Index of the one box on a layer that holds the point."""
    found = [index for index, (name, x0, y0, x1, y1) in enumerate(case["shapes"])
             if name == layer and x0 <= x <= x1 and y0 <= y <= y1]
    assert len(found) == 1, f"{len(found)} {layer} boxes at ({x}, {y})"
    return found[0]


def gate_x(case, finger):
    """Centre x of a gate finger, counted from the left."""
    stripes = sorted((x0 + x1) / 2 for name, x0, _, x1, _ in case["shapes"] if name == "GatPoly")
    return stripes[finger]


def run(path, groups):
    gds = Gds(path)
    violations = centroid.check(gds, groups)
    for violation in violations:
        print(f"violation: {violation}")
    return violations


@pytest.mark.parametrize("name", [name for name in sorted(CELLS) if "centroid" not in not_applicable(name)])
def test_built_cell_passes(name):
    # the Makefile builds build/gds before the tests, so a missing file fails here
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    assert run(path, [make_cell(name).matched]) == []


@pytest.mark.parametrize("name, groups", [("row_abba", PAIR), ("row_mirror", MIRROR)])
def test_drawn_case_passes(name, groups, tmp_path):
    assert run(write_gds(load_case(name), tmp_path / f"{name}.gds"), groups) == []


# A and B have four fingers each, so a finger moved by 4 d moves its device's centroid by d
SHIFTS = [(axis, device, offset) for axis in ("x", "y") for device in ("A", "B") for offset in (0.004, 0.005, 0.006)]


@pytest.mark.parametrize("axis, device, offset", SHIFTS,
                         ids=[f"{axis}-{device}-{offset}" for axis, device, offset in SHIFTS])
def test_shifted_device(axis, device, offset, tmp_path):
    # move the second finger of A or the fourth of B (both the first of their unit) left or down
    case = load_case("row_abba")
    x = gate_x(case, 1 if device == "A" else 3)
    step = -4 * offset
    if axis == "x":
        move = (shape_at(case, "GatPoly", x, 1.0), step, 0, step, 0)
    else:
        move = (shape_at(case, "Activ", x, 1.0), 0, step, 0, step)
    print(f"finger at x {x} of {device} moved {step:+.3f} um in {axis}")
    violations = run(write_gds(case, tmp_path / "shifted.gds", [move]), PAIR)

    if offset <= centroid.LIMIT:
        assert violations == []
    else:
        # the moved device is the low end of the spread
        low = "G1/D1/S" if device == "A" else "G2/D2/S"
        assert len(violations) == 1
        assert f"centroid of {low} at" in violations[0]
        assert f"differ by {offset:.4f} um in {axis}" in violations[0]


def test_second_device_missing(tmp_path):
    # row_one_side has dummies in place of B, with the G2 and D2 tracks still labelled
    violations = run(write_gds(load_case("row_one_side"), tmp_path / "one_side.gds"), PAIR)
    assert "group 1: device G2/D2/S has no gate finger in the GDS" in violations
    assert "group 1: 1 of 2 devices found, 2 or more are needed" in violations


def test_mirror_reference_off_centre(tmp_path):
    # every gate is on IN, so only the drain tells the reference from the outputs
    violations = run(write_gds(load_case("row_mirror_offcentre"), tmp_path / "offcentre.gds"), MIRROR)
    assert len(violations) == 1
    assert "centroid of IN/IN/S at (6.5000, 1.0000) um and of IN/OUT/S at (8.5000, 1.0000) um" in violations[0]


def test_drain_on_unlabelled_net(tmp_path):
    # without its via, the D1 diffusion of A's left unit is a net of its own, so only the right unit counts
    case = load_case("row_abba")
    del case["shapes"][shape_at(case, "Via1", (gate_x(case, 1) + gate_x(case, 2)) / 2, -2.0)]
    violations = run(write_gds(case, tmp_path / "open_drain.gds"), PAIR)
    assert len(violations) == 1
    assert "centroid of G2/D2/S at (8.0000, 1.0000) um and of G1/D1/S at (12.5000, 1.0000) um" in violations[0]


def test_unlabelled_group_net(tmp_path):
    path = write_gds(load_case("row_abba"), tmp_path / "row_abba.gds")
    with pytest.raises(CheckError, match="the GDS has no label G3"):
        run(path, [(("G1", "D1", "S"), ("G3", "D2", "S"))])


def test_no_group_declared(tmp_path):
    path = write_gds(load_case("row_abba"), tmp_path / "row_abba.gds")
    with pytest.raises(CheckError, match="no matched group"):
        run(path, [])


def relabel(name, text=None, x=None, y=None):
    """An edit of a case that renames or moves one label, or drops every label when no name is given."""
    def edit(case):
        case = copy.deepcopy(case)
        if name is None:
            case["labels"] = []
        for label in case["labels"]:
            if label[1] == name:
                label[1:] = [text or name, label[2] if x is None else x, label[3] if y is None else y]
        return case
    return edit


BROKEN = {
    "missing": (None, "no such GDS file"),
    "empty": (b"", "the file is empty"),
    "garbled": (b"\x00\x06\x00\x02junk\xff\xfe not a stream " * 8, "cannot be read as GDS"),
    "no_labels": (relabel(None), "the GDS has no label G1"),
    "label_off_metal": (relabel("D1", x=-10.0), "label D1 at \\(-10.000, -2.000\\) lands on no Metal2"),
    "labels_shorted": (relabel("G2", y=4.0), "labels G1 and G2 at \\(-2.300, 4.000\\) name one net"),
    "label_open": (relabel("D2", text="S"), "label S names two unconnected nets"),
}


def write_broken(kind, path):
    content, _ = BROKEN[kind]
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        write_gds(content(load_case("row_abba")), path)
    print(f"{kind}: {path} {'exists' if path.exists() else 'absent'}")
    return path


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_input_cannot_run(kind, tmp_path):
    path = write_broken(kind, tmp_path / f"{kind}.gds")
    with pytest.raises(CheckError, match=BROKEN[kind][1]) as error:
        run(path, PAIR)
    print(f"cannot run: {error.value}")


def test_capacitors_abba_pass(tmp_path):
    assert run(write_gds(load_case("cap_abba"), tmp_path / "cap_abba.gds"), CAPACITORS) == []


def test_capacitors_aabb_fail(tmp_path):
    violations = run(write_gds(load_case("cap_aabb"), tmp_path / "cap_aabb.gds"), CAPACITORS)
    assert violations == ["group 1: centroid of PLUS_A at (5.0000, 2.0000) um and of PLUS_B at (17.0000, 2.0000) um "
                          "differ by 12.0000 um in x, more than 0.005 um"]


# A and B have two units each, so a unit moved by 2 d moves its capacitor's centroid by d
CAPACITOR_SHIFTS = [(axis, device, offset) for axis in ("x", "y") for device in ("A", "B")
                    for offset in (0.004, 0.005, 0.006)]


@pytest.mark.parametrize("axis, device, offset", CAPACITOR_SHIFTS,
                         ids=[f"{axis}-{device}-{offset}" for axis, device, offset in CAPACITOR_SHIFTS])
def test_shifted_capacitor(axis, device, offset, tmp_path):
    # move the MIM of A's left unit or of B's left unit left or down, over its own Vmim and Metal5
    case = load_case("cap_abba")
    x = 2.0 if device == "A" else 8.0
    step = -2 * offset
    index = shape_at(case, "MIM", x, 2.0)
    move = (index, step, 0, step, 0) if axis == "x" else (index, 0, step, 0, step)
    print(f"MIM at x {x} of {device} moved {step:+.3f} um in {axis}")
    violations = run(write_gds(case, tmp_path / "shifted.gds", [move]), CAPACITORS)

    if offset <= centroid.LIMIT:
        assert violations == []
    else:
        assert len(violations) == 1
        assert f"centroid of PLUS_{device} at" in violations[0]
        assert f"differ by {offset:.4f} um in {axis}" in violations[0]


@pytest.mark.parametrize("variant", list(load_case("cap_abba")["variants"]))
def test_capacitor_variant(variant, tmp_path):
    expected = load_case("cap_abba")["variants"][variant]
    path = write_variant("cap_abba", variant, tmp_path)
    if "cannot_run" in expected:
        with pytest.raises(CheckError, match=expected["cannot_run"]):
            run(path, CAPACITORS)
    else:
        assert run(path, CAPACITORS) == expected["violations"]


@pytest.mark.parametrize("case, groups, message", [
    ("cap_abba", PAIR, "layer Activ holds no shape"),
    ("row_abba", CAPACITORS, "layer MIM holds no shape"),
    ("cap_abba", [(("PLUS_A",), ("G1", "D1", "S"))], "group 1: a device is GATE/DRAIN/SOURCE, a resistor's two "
                                                     "terminals or a capacitor's PLUS net, all of one kind"),
    ("res_abba", [(("PA", "N"), ("PB",))], "group 1: a device is GATE/DRAIN/SOURCE"),
    ("cap_abba", [(("PLUS_A", "MINUS"), ("PLUS_B", "MINUS"))], "layer Activ holds no shape"),
    ("row_abba", RESISTORS, "the GDS has no label PA"),
    ("res_abba", [(("PA", "N", "B"), ("PB", "N", "B"))], "no GatPoly crosses device Activ"),
], ids=["mos_group_on_capacitors", "capacitor_group_on_mos", "mixed_group", "mixed_resistor_group",
        "resistor_group_on_capacitors", "resistor_group_on_mos", "mos_group_on_resistors"])
def test_wrong_group_cannot_run(case, groups, message, tmp_path):
    path = write_gds(load_case(case), tmp_path / f"{case}.gds")
    with pytest.raises(CheckError, match=message) as error:
        run(path, groups)
    print(f"cannot run: {error.value}")


def test_resistors_abba_pass(tmp_path):
    assert run(write_gds(load_case("res_abba"), tmp_path / "res_abba.gds"), RESISTORS) == []


def test_resistors_aabb_fail(tmp_path):
    violations = run(write_gds(load_case("res_aabb"), tmp_path / "res_aabb.gds"), RESISTORS)
    assert violations == ["group 1: centroid of PA/N at (3.2500, 2.5000) um and of PB/N at (7.2500, 2.5000) um "
                          "differ by 4.0000 um in x, more than 0.005 um"]


# A and B have two bodies each, so a body moved by 2 d moves its resistor's centroid by d
RESISTOR_SHIFTS = [(axis, device, offset) for axis in ("x", "y") for device in ("A", "B")
                   for offset in (0.004, 0.005, 0.006)]


@pytest.mark.parametrize("axis, device, offset", RESISTOR_SHIFTS,
                         ids=[f"{axis}-{device}-{offset}" for axis, device, offset in RESISTOR_SHIFTS])
def test_shifted_resistor(axis, device, offset, tmp_path):
    # move the first body of A or of B with both its heads left or down, still over its contacts
    case = load_case("res_abba")
    step = -2 * offset
    moves = [(index, step, 0, step, 0) if axis == "x" else (index, 0, step, 0, step)
             for index in case["bodies"][f"{device}1"]]
    print(f"body {device}1 moved {step:+.3f} um in {axis}")
    violations = run(write_gds(case, tmp_path / "shifted.gds", moves), RESISTORS)

    if offset <= centroid.LIMIT:
        assert violations == []
    else:
        assert len(violations) == 1
        assert f"centroid of P{device}/N at" in violations[0]
        assert f"differ by {offset:.4f} um in {axis}" in violations[0]


def test_resistor_missing(tmp_path):
    # no body runs from PA to B, so the group holds one resistor
    violations = run(write_gds(load_case("res_abba"), tmp_path / "res_abba.gds"), [(("PA", "B"), ("PB", "N"))])
    assert violations == ["group 1: resistor PA/B has no body in the GDS",
                          "group 1: 1 of 2 devices found, 2 or more are needed"]


def cli(*arguments):
    command = [sys.executable, "-m", "drape.checks", *map(str, arguments), "--check", "centroid"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result.returncode


def test_command_exit_codes(tmp_path):
    offcentre = write_gds(load_case("row_mirror_offcentre"), tmp_path / "offcentre.gds")
    assert cli(BUILT / "pair_abba.gds") == 0
    assert cli(offcentre, "--group", "IN/IN/S,IN/OUT/S") == 1
    assert cli(write_broken("garbled", tmp_path / "garbled.gds"), "--group", "G1/D1/S,G2/D2/S") == 2


def test_command_capacitor_groups(tmp_path):
    abba = write_gds(load_case("cap_abba"), tmp_path / "cap_abba.gds")
    assert cli(BUILT / "cap_cmim_array_decoupling.gds") == 0
    assert cli(abba, "--group", "PLUS_A,PLUS_B") == 0
    assert cli(write_gds(load_case("cap_aabb"), tmp_path / "cap_aabb.gds"), "--group", "PLUS_A,PLUS_B") == 1
    assert cli(abba, "--group", "PLUS_A/MINUS,PLUS_B/MINUS") == 2

    # a single capacitor declares no group, so the centroid check cannot run on it when asked for
    assert cli(BUILT / "cap_cmim_array.gds") == 2


def test_command_resistor_groups(tmp_path):
    assert cli(write_gds(load_case("res_abba"), tmp_path / "res_abba.gds"), "--group", "PA/N,PB/N") == 0
    assert cli(write_gds(load_case("res_aabb"), tmp_path / "res_aabb.gds"), "--group", "PB/N,PA/N") == 1
    assert cli(BUILT / "rppd_array_bias.gds", "--group", "P/n1,N/n3") == 2
