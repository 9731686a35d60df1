"""Cells at sizes other than their defaults"""

import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import run_step
from drape.library import make_cell

ROOT = Path(__file__).resolve().parents[1]
SIZE = ["w=30u", "l=2", "units_per_side=4"]


def build(catalogue, out, settings, cell="pair_abba"):
    return run_step("drape.build", catalogue, out, cell, settings)


def netlist(catalogue, out, settings, cell):
    return run_step("drape.netlist", catalogue, out, cell, settings)


def test_two_sizes_in_one_run(tmp_path, catalogue_step):
    # ask for the default pair and a narrower, longer one
    result = catalogue_step(["pair_abba", "pair_abba " + " ".join(SIZE)], tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr

    # one entry for each unit size
    names = sorted(path.name for path in tmp_path.glob("*.json"))
    expected = sorted(f"{make_cell('pair_abba', settings).unit.variant}.json" for settings in ([], SIZE))
    assert names == expected == ["nmosHV_w30u_l2u_ng8.json", "nmosHV_w60u_l1.8u_ng8.json"]
    entry = json.loads((tmp_path / "nmosHV_w30u_l2u_ng8.json").read_text())
    assert entry["params"] == {"w": "30u", "l": "2u", "ng": "8"}
    assert len(entry["gates"]) == 8


def test_other_size_builds_and_realises(tmp_path, catalogue_step, realise, kit_library):
    # describe, place and route, and realise a pair of another size
    catalogue = tmp_path / "catalogue"
    assert catalogue_step(["pair_abba " + " ".join(SIZE)], catalogue).returncode == 0
    result = build(catalogue, tmp_path / "layout", SIZE)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "pair_abba.gds"
    result = realise(tmp_path / "layout" / "pair_abba.json", gds)
    assert result.returncode == 0, result.stderr

    # read back the devices and their parameters
    layout = db.Layout()
    layout.read(str(gds))
    devices = [inst for inst in layout.top_cell().each_inst() if inst.is_pcell()]
    params = {(inst.pcell_parameter("w"), inst.pcell_parameter("l"), inst.pcell_parameter("ng")) for inst in devices}
    print(f"realised: {len(devices)} devices with {params}")
    assert len(devices) == 10
    assert params == {("30u", "2u", "8")}


def test_refused_size_writes_no_entry(tmp_path, catalogue_step):
    result = catalogue_step(["pair_abba_4units", "pair_abba w=2.32 ng=8"], tmp_path / "catalogue")
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "finger width 0.29 um" in result.stderr
    assert not (tmp_path / "catalogue").exists()


@pytest.mark.parametrize("settings", [[], SIZE], ids=["default", "other_size"])
@pytest.mark.parametrize("entry, message", [
    (None, "is missing; run the catalogue step first"),
    ("{\"library\": \"SG13_dev\", \"pcell\"", "is not valid JSON"),
    ("{\"library\": \"SG13_dev\"}", "has no 'pcell'"),
], ids=["missing", "garbled", "incomplete"])
def test_build_refuses_bad_catalogue(tmp_path, settings, entry, message):
    # write the catalogue entry of the unit, or none
    catalogue = tmp_path / "catalogue"
    catalogue.mkdir()
    if entry is not None:
        (catalogue / f"{make_cell('pair_abba', settings).unit.variant}.json").write_text(entry)
    out = tmp_path / "layout"

    # run placement and routing against it
    result = build(catalogue, out, settings)
    print(f"build {settings} with a {entry and 'bad' or 'missing'} entry: exit {result.returncode}, "
          f"{result.stderr.strip()}")

    # check the exit code, the message and that no layout was written
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


# sizes either side of what the catalogue's geometry allows: the tap rows' reach and the kit's top plate
EDGES = [
    ("device_array_tall", ["w=70u", "ng=2"], None),
    ("device_array_tall", ["w=70.2u", "ng=2"], "a finger of 35.1 um leaves its diffusion 20.045 um from the nearest tap"),
    ("device_array_tall", ["w=80u", "ng=2"], "a finger of 40 um leaves its diffusion 22.495 um from the nearest tap"),
    ("device_array", ["w=70.2u", "ng=2"], None),
    ("device_array", ["w=70.4u", "ng=2"], "a finger of 35.2 um leaves its diffusion 20.045 um from the nearest tap"),
    ("device_row", ["w=72u"], None),
    ("device_row", ["w=72.2u"], "a finger of 36.1 um leaves its diffusion 20.045 um from the nearest tap"),
    ("cap_cmim_array", ["w=2.5u", "l=2.5u"], None),
    ("cap_cmim_array", ["w=2u", "l=2u"], "narrower than the least TopMetal1 width of 1.64 um (TM1.a)"),
]


def test_netlist_refuses_what_build_refuses(tmp_path, catalogue_step):
    # describe every size in one catalogue run
    requests = [" ".join([name, *settings]) for name, settings, _ in EDGES]
    catalogue = tmp_path / "catalogue"
    assert catalogue_step(requests, catalogue).returncode == 0

    # both steps take or refuse each size, with one message
    for index, (name, settings, message) in enumerate(EDGES):
        built = build(catalogue, tmp_path / f"layout{index}", settings, name)
        written = netlist(catalogue, tmp_path / f"netlist{index}", settings, name)
        print(f"{name} {settings}: build exit {built.returncode}, netlist exit {written.returncode}, "
              f"{built.stderr.strip() or 'drawn'}")
        if message is None:
            assert built.returncode == written.returncode == 0, built.stderr + written.stderr
            continue
        assert built.returncode == written.returncode == 2
        assert message in built.stderr
        assert built.stderr == written.stderr
        assert not (tmp_path / f"layout{index}").exists() and not (tmp_path / f"netlist{index}").exists()


def test_netlist_refuses_a_missing_catalogue(tmp_path):
    written = netlist(tmp_path / "none", tmp_path / "out", [], "pair_abba")
    print(f"exit {written.returncode}: {written.stderr.strip()}")
    assert written.returncode == 2
    assert "is missing; run the catalogue step first" in written.stderr
    assert not (tmp_path / "out").exists()
