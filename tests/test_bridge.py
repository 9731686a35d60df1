"""Layout JSON to GDS checks"""

import json
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LAYOUT_JSON = ROOT / "build" / "layout" / "pair_abba.json"
GDS = ROOT / "build" / "gds" / "pair_abba.gds"

# where a point (x, y) goes under each transform of the layout JSON
POINT_MAPS = {
    "R0": lambda x, y: (x, y),
    "R90": lambda x, y: (-y, x),
    "R180": lambda x, y: (-x, -y),
    "R270": lambda x, y: (y, -x),
    "MX": lambda x, y: (x, -y),
    "MY": lambda x, y: (-x, y),
}


def catalogue(variant):
    return json.loads((ROOT / "build" / "catalogue" / f"{variant}.json").read_text())


def transformed(bbox, transform, xy):
    """A catalogue bbox under a transform and then moved to xy."""
    x0, y0, x1, y1 = bbox
    corners = [POINT_MAPS[transform](x, y) for x, y in ((x0, y0), (x1, y1))]
    xs = [x + xy[0] for x, _ in corners]
    ys = [y + xy[1] for _, y in corners]
    return [min(xs), min(ys), max(xs), max(ys)]


def devices(gds):
    """PCell instances of the top cell by their position."""
    layout = db.Layout()
    layout.read(str(gds))
    found = []
    for inst in layout.top_cell().each_inst():
        if inst.is_pcell():
            box = inst.bbox()
            found.append({
                "xy": [inst.trans.disp.x, inst.trans.disp.y],
                "trans": inst.trans,
                "bbox": [box.left, box.bottom, box.right, box.top],
                "params": inst.pcell_parameters_by_name(),
            })
    return sorted(found, key=lambda device: device["xy"])


def kit_trans(transform, xy):
    rotations = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180,
                 "R270": db.Trans.R270, "MX": db.Trans.M0, "MY": db.Trans.M90}
    return db.Trans(rotations[transform], xy[0], xy[1])


@pytest.fixture(scope="module")
def built(kit_library):
    return json.loads(LAYOUT_JSON.read_text()), devices(GDS)


@pytest.fixture(scope="module")
def realised(kit_library, realise, tmp_path_factory):
    source = CASES / "two_devices.json"
    gds = tmp_path_factory.mktemp("realised") / "two_devices.gds"
    result = realise(source, gds)
    assert result.returncode == 0, result.stderr
    return json.loads(source.read_text()), devices(gds)


def test_built_instances_match_json(built):
    # compare the count, positions and transforms of the devices
    data, found = built
    placed = sorted(data["instances"], key=lambda inst: inst["xy"])
    print(f"built: {len(found)} devices in the GDS, {len(placed)} in the JSON")
    assert len(found) == len(placed) == len(data["pattern"])
    for inst, device in zip(placed, found):
        assert device["xy"] == inst["xy"], inst["name"]
        assert device["trans"] == kit_trans(inst["transform"], inst["xy"]), inst["name"]


def test_built_device_bbox_matches_catalogue(built):
    # pick the first A unit, which is placed away from the origin
    data, found = built
    inst = next(inst for inst in data["instances"] if inst["name"] == "A1")
    entry = catalogue(inst["variant"])
    device = next(device for device in found if device["xy"] == inst["xy"])
    expected = transformed(entry["bbox"], inst["transform"], inst["xy"])
    print(f"built: A1 at {inst['xy']}, bbox {device['bbox']}, catalogue moved {expected}")
    assert device["bbox"] == expected

    # check the bbox also tells this unit from its neighbours
    for other in found:
        if other is not device:
            assert other["bbox"] != expected
            assert device["bbox"] != transformed(entry["bbox"], inst["transform"], other["xy"])


def test_built_device_parameters(built):
    # compare the PCell parameters of every device with its catalogue entry
    data, found = built
    for inst, device in zip(sorted(data["instances"], key=lambda inst: inst["xy"]), found):
        params = catalogue(inst["variant"])["params"]
        assert inst["params"] == params
        assert {name: device["params"][name] for name in params} == params, inst["name"]


def test_case_uses_catalogue_parameters():
    # check the case file against the current catalogue
    for inst in json.loads((CASES / "two_devices.json").read_text())["instances"]:
        entry = catalogue(inst["variant"])
        assert (inst["pcell"], inst["params"]) == (entry["pcell"], entry["params"]), inst["name"]


@pytest.mark.parametrize("name", ["R1", "M1"])
def test_transform_survives_realise(realised, name):
    # find the device of this instance in the realised GDS
    data, found = realised
    inst = next(inst for inst in data["instances"] if inst["name"] == name)
    device = next(device for device in found if device["xy"] == inst["xy"])
    entry = catalogue(inst["variant"])
    expected = transformed(entry["bbox"], inst["transform"], inst["xy"])
    print(f"realised: {name} {inst['transform']} at {inst['xy']}, bbox {device['bbox']}, expected {expected}")

    # compare the transform, bbox and parameters
    assert len(found) == len(data["instances"])
    assert device["trans"] == kit_trans(inst["transform"], inst["xy"])
    assert device["bbox"] == expected
    assert {key: device["params"][key] for key in entry["params"]} == entry["params"]

    # check that the other transforms of the case give another bbox
    for other in data["instances"]:
        if other["transform"] != inst["transform"]:
            assert device["bbox"] != transformed(entry["bbox"], other["transform"], inst["xy"])
    assert device["bbox"] != transformed(entry["bbox"], "R0", inst["xy"])


@pytest.mark.parametrize("case, message", [
    ("absent.json", "is missing"),
    ("garbled.json", "is not valid JSON"),
    ("no_instances.json", "has no 'instances'"),
    ("unknown_transform.json", "has transform 'R45'"),
], ids=["missing", "garbled", "no_instances", "unknown_transform"])
def test_bad_layout_is_refused(realise, tmp_path, case, message):
    # realise the case and check that no GDS was written
    gds = tmp_path / "out" / "cell.gds"
    result = realise(CASES / case, gds)
    print(f"refused {case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not gds.exists()
    assert not gds.parent.exists()
