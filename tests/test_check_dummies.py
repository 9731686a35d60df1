"""End-dummy check on built cells and drawn cases"""

import copy
import subprocess
import sys
from pathlib import Path

import pytest

from drape.library import CELLS
from drape.checks import dummies
from drape.checks.__main__ import not_applicable
from drape.checks.gds import CheckError, Gds
from layout_case import load_case, write_gds, write_variant

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"

# gate tracks of row_abba, in um
TRACKS = {"G1": 4.0, "B": 6.0, "S": 7.0}


def end_gate_via(case, end):
    """Index of the Via1 that ties the left or right end finger's gate to the B track."""
    stripes = sorted((x0 + x1) / 2 for name, x0, _, x1, _ in case["shapes"] if name == "GatPoly")
    x = stripes[0 if end == "left" else -1]
    found = [index for index, (name, x0, y0, x1, y1) in enumerate(case["shapes"])
             if name == "Via1" and x0 <= x <= x1 and y0 <= TRACKS["B"] <= y1]
    assert len(found) == 1
    return found[0]


def run(path):
    violations = dummies.check(Gds(path), [])
    for violation in violations:
        print(f"violation: {violation}")
    return violations


@pytest.mark.parametrize("name", [name for name in sorted(CELLS) if "dummies" not in not_applicable(name)])
def test_built_cell_passes(name):
    # the Makefile builds build/gds before the tests, so a missing file fails here
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    assert run(path) == []


@pytest.mark.parametrize("name", ["row_abba", "row_mirror", "row_mirror_offcentre", "row_one_side"])
def test_drawn_case_passes(name, tmp_path):
    assert run(write_gds(load_case(name), tmp_path / f"{name}.gds")) == []


def moved_gate(end, track, path):
    """row_abba with the gate of one end finger moved from the B track to another."""
    case = load_case("row_abba")
    step = TRACKS[track] - TRACKS["B"]
    print(f"{end} end gate moved to the {track} track")
    return write_gds(case, path, [(end_gate_via(case, end), 0, step, 0, step)])


@pytest.mark.parametrize("end", ["left", "right"])
def test_end_gate_on_device_net(end, tmp_path):
    violations = run(moved_gate(end, "G1", tmp_path / f"{end}.gds"))
    assert len(violations) == 1
    assert violations[0].startswith(f"row 1: {end} end finger at")
    assert "has gate G1, diffusion S/S" in violations[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_shorted_end_dummy_passes(end, tmp_path):
    # gate, drain and source all on S
    assert run(moved_gate(end, "S", tmp_path / f"{end}.gds")) == []


def test_ring_off_its_label(tmp_path):
    # cut the B track from the tap and label the track, so the tap is left on a net of its own
    case = load_case("row_abba")
    case["shapes"] = [shape for shape in case["shapes"] if shape[:3] != ["Via1", -1.1, TRACKS["B"] - 0.1]]
    case["labels"] = [label for label in case["labels"] if label[1] != "B"] + [["Metal2.text", "B", -2.3, TRACKS["B"]]]
    violations = run(write_gds(case, tmp_path / "ring_cut.gds"))
    assert violations[0].startswith("tap diffusion is on $")
    assert violations[0].endswith("not on B alone")
    assert len(violations) == 3


def edited(shapes=lambda shape: True, labels=lambda label: True):
    """row_abba less the boxes and labels that the filters reject."""
    def edit(case):
        case = copy.deepcopy(case)
        case["shapes"] = [shape for shape in case["shapes"] if shapes(shape)]
        case["labels"] = [label for label in case["labels"] if labels(label)]
        return case
    return edit


BROKEN = {
    "missing": (None, "no such GDS file"),
    "empty": (b"", "the file is empty"),
    "garbled": (b"\x00\x06\x00\x02junk\xff\xfe not a stream " * 8, "cannot be read as GDS"),
    "no_labels": (edited(labels=lambda label: False), "the GDS has no label B"),
    "no_ring_label": (edited(labels=lambda label: label[1] != "B"), "the GDS has no label B"),
    "no_tap": (edited(shapes=lambda shape: shape[0] != "pSD"), "no tap diffusion"),
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_input_cannot_run(kind, tmp_path):
    content, message = BROKEN[kind]
    path = tmp_path / f"{kind}.gds"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        write_gds(content(load_case("row_abba")), path)
    with pytest.raises(CheckError, match=message) as error:
        run(path)
    print(f"{kind}: cannot run: {error.value}")


@pytest.mark.parametrize("variant", list(load_case("rppd_row")["variants"]))
def test_resistor_row(variant, tmp_path):
    expected = load_case("rppd_row")["variants"][variant]
    path = write_variant("rppd_row", variant, tmp_path)
    if "cannot_run" in expected:
        with pytest.raises(CheckError, match=expected["cannot_run"]) as error:
            run(path)
        print(f"{variant}: cannot run: {error.value}")
    else:
        assert run(path) == expected.get("violations", [])


def cli(path):
    command = [sys.executable, "-m", "drape.checks", str(path), "--check", "dummies"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result.returncode


def test_command_exit_codes(tmp_path):
    assert cli(BUILT / "mirror_p1to4.gds") == 0
    assert cli(moved_gate("right", "G1", tmp_path / "right.gds")) == 1
    assert cli(BUILT / "rppd_array_bias.gds") == 0
    assert cli(write_variant("rppd_row", "left_end_on_p", tmp_path)) == 1
    assert cli(tmp_path / "absent.gds") == 2
