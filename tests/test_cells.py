"""Cell parameter checks"""

import re
import subprocess
from pathlib import Path

import pytest

from drape.cells import CellError, pair_abba
from drape.library import make_cell

ROOT = Path(__file__).resolve().parents[1]

REJECTED = {
    "three_units_per_side": ({"units_per_side": 3}, "units_per_side = 3: an ABBA pair needs an even count"),
    "one_unit_per_side": ({"units_per_side": 1}, "units_per_side = 1: an ABBA pair needs an even count"),
    "narrow_finger": ({"w": 2.32, "ng": 8}, "finger width 0.29 um (w = 2.32 um over 8 fingers) is below the minimum of 0.3 um"),
    "short_length": ({"l": 0.44}, "l = 0.44 um is below the minimum of 0.45 um for sg13_hv_nmos"),
    "unknown_device": ({"device": "sg13_lv_nmos"}, "unknown device 'sg13_lv_nmos'"),
    "wrong_kit": ({"kit": "nokit"}, "kit 'nokit' is not supported"),
    "odd_fingers": ({"ng": 7}, "ng = 7: a unit needs an even finger count"),
    "zero_fingers": ({"ng": 0}, "ng = 0: a unit needs an even finger count"),
    "pmos_device": ({"device": "sg13_hv_pmos"}, "sg13_hv_pmos is not NMOS"),
}


def centroid(pattern, slot):
    places = [index for index, name in enumerate(pattern) if name == slot]
    return sum(places) / len(places)


@pytest.mark.parametrize("settings, message", REJECTED.values(), ids=REJECTED.keys())
def test_rejected_parameters(settings, message):
    # ask for the cell and match the message
    with pytest.raises(CellError, match=re.escape(message)) as error:
        pair_abba(**settings)
    print(f"rejected {settings}: {error.value}")


@pytest.mark.parametrize("settings, finger_width, length", [
    ({"w": 2.4, "ng": 8}, 0.30, 1.8),
    ({"l": 0.45}, 7.5, 0.45),
], ids=["finger_at_minimum", "length_at_minimum"])
def test_accepted_parameters(settings, finger_width, length):
    # draw the cell at the limit
    unit = pair_abba(**settings).unit
    print(f"accepted {settings}: finger {unit.finger_w:.4g} um, l {unit.l} um")
    assert unit.finger_w == pytest.approx(finger_width)
    assert unit.l == pytest.approx(length)


@pytest.mark.parametrize("units_per_side, pattern", [
    (2, "D A B B A D"),
    (4, "D A B B A A B B A D"),
], ids=["default", "four_units_per_side"])
def test_pattern_is_common_centroid(units_per_side, pattern):
    # build the pattern and compare the centroids of A and B
    pair = pair_abba(units_per_side=units_per_side)
    print(f"units per side {units_per_side}: {pair.pattern_text}")
    assert pair.pattern_text == pattern
    assert centroid(pair.pattern, "A") == centroid(pair.pattern, "B")


@pytest.mark.parametrize("settings, w, l, units", [
    (["w=60u"], 60.0, 1.8, 2),
    (["w=30", "l=2u"], 30.0, 2.0, 2),
    (["units_per_side=4"], 60.0, 1.8, 4),
], ids=["suffix_u", "plain_and_suffix", "whole_number"])
def test_settings_are_read(settings, w, l, units):
    # read the settings as the command line gives them
    pair = make_cell("pair_abba", settings)
    print(f"{settings}: w={pair.unit.w} l={pair.unit.l}, {pair.pattern_text}")
    assert (pair.unit.w, pair.unit.l) == (w, l)
    assert pair.pattern.count("A") == units


@pytest.mark.parametrize("setting, message", [
    ("w=abc", "w = 'abc' is not a length in um"),
    ("l=1.8um", "l = '1.8um' is not a length in um"),
    ("w=inf", "w = 'inf' is not a length in um"),
    ("w=", "w = '' is not a length in um"),
    ("units_per_side=four", "units_per_side = 'four' is not a whole number"),
    ("ng=8.0", "ng = '8.0' is not a whole number"),
    ("width=60", "unknown parameter 'width' of pair_abba"),
    ("w60", "setting 'w60' is not NAME=VALUE"),
], ids=["letters", "suffix_um", "infinite", "empty", "word_count", "fraction_count", "unknown_name", "no_equals"])
def test_bad_setting_names_parameter(setting, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        make_cell("pair_abba", [setting])
    print(f"refused {setting}: {error.value}")


def test_python_caller_gets_cell_error():
    # a string where a length belongs, from Python
    with pytest.raises(CellError, match=re.escape("w = '60u' is not a length in um")):
        pair_abba(w="60u")


@pytest.mark.parametrize("python, arguments, message", [
    (".venv/bin/python", ["-m", "drape.netlist", "--set", "units_per_side=3"],
     "units_per_side = 3: an ABBA pair needs an even count"),
    (".venv-laygo2/bin/python", ["-m", "drape.build", "--catalogue", "build/catalogue", "--set", "kit=nokit"],
     "kit 'nokit' is not supported"),
    (".venv/bin/python", ["-m", "drape.netlist", "--set", "w=abc"],
     "w = 'abc' is not a length in um"),
    (".venv-laygo2/bin/python", ["-m", "drape.build", "--catalogue", "build/catalogue", "--set", "w=abc"],
     "w = 'abc' is not a length in um"),
], ids=["netlist", "build", "netlist_bad_number", "build_bad_number"])
def test_command_writes_nothing_on_error(tmp_path, python, arguments, message):
    # run the command into an empty folder
    command = [str(ROOT / python), *arguments, "--out", str(tmp_path / "out"), "pair_abba"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"{' '.join(arguments[:2])}: exit {result.returncode}, {result.stderr.strip()}")

    # check the exit code, the message and the folder
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out").exists()
