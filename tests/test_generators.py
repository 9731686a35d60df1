"""Patterns, nets and sizes of every generator"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from drape.cells import Array, CellError, device_array, device_row, mirror, pair_cc2d
from drape.library import CELLS, make_cell
from drape.netlist import cell_lines

ROOT = Path(__file__).resolve().parents[1]


def centroid(cell, letter):
    places = [(column, row) for row, slots in enumerate(cell.rows)
              for column, slot in enumerate(slots) if slot == letter]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("name, pattern", [
    ("pair_abba", "D A B B A D"),
    ("pair_abba_4units", "D A B B A A B B A D"),
    ("pair_cc2d", "D A B D / D B A D"),
    ("mirror_n1to4", "D B B A B B D"),
    ("mirror_p1to4", "D B B A B B D"),
    ("device_array", "D D D D / D A B D / D B A D / D D D D"),
    ("device_array_tall", "D D D D D D / D A B B A D / D B A A B D / D D D D D D"),
    ("device_row", "D B B A B B D"),
    ("device_row_pair_p", "D A B B A D"),
])
def test_default_patterns_are_common_centroid(name, pattern):
    cell = make_cell(name)
    letters = sorted({slot for slot in cell.pattern if slot != "D"})
    centres = {letter: centroid(cell, letter) for letter in letters}
    print(f"{name}: {cell.pattern_text}, centroids {centres}")
    assert cell.pattern_text == pattern
    assert len(set(centres.values())) == 1


@pytest.mark.parametrize("ratio, reference_units, pattern", [
    (4, 1, "D B B A B B D"),
    (1, 2, "D B A A B D"),
    (2, 1, "D B A B D"),
    (4, 2, "D B B A B B B B A B B D"),
    (8, 1, "D B B B B A B B B B D"),
], ids=["1to4", "steering_1to1", "1to2", "2to8", "1to8"])
def test_mirror_ratio(ratio, reference_units, pattern):
    # the output holds ratio times the reference units, about the same centre
    cell = mirror(ratio=ratio, reference_units=reference_units)
    print(f"1:{ratio} with {reference_units} reference units: {cell.pattern_text}")
    assert cell.pattern_text == pattern
    assert cell.pattern.count("B") == ratio * cell.pattern.count("A")
    assert centroid(cell, "A") == centroid(cell, "B")


@pytest.mark.parametrize("settings, message", [
    ({"ratio": 1}, "ratio = 1 with reference_units = 1 gives 1 and 1 units, which no common-centroid row holds; "
                   "give reference_units an even count"),
    ({"ratio": 3}, "ratio = 3 with reference_units = 1 gives 1 and 3 units"),
    ({"ratio": 0}, "ratio = 0: a count of 1 or more is needed"),
    ({"reference_units": 0}, "reference_units = 0: a count of 1 or more is needed"),
    ({"device": "sg13_hv_pmos", "ng": 3}, "ng = 3: a unit needs an even finger count"),
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
])
def test_mirror_refused(settings, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        mirror(**settings)
    print(f"refused {settings}: {error.value}")


@pytest.mark.parametrize("generator, settings, message", [
    (pair_cc2d, {"device": "sg13_hv_nmos"}, "pair_cc2d is drawn with PMOS devices; sg13_hv_nmos is not PMOS"),
    (pair_cc2d, {"units_per_side": 3}, "units_per_side = 3: a cross-coupled pair needs an even count"),
    (device_array, {"rows": "AB/B"}, "rows = 'AB/B': give rows of equal length"),
    (device_array, {"rows": "AD/DA"}, "devices are the capital letters other than D, not ['D']"),
    (device_array, {"rows": "ab/ba"}, "not ['a', 'b']"),
    (device_array, {"rows": "AB//BA"}, "give rows of equal length"),
])
def test_array_refused(generator, settings, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        generator(**settings)
    print(f"refused {settings}: {error.value}")


@pytest.mark.parametrize("rows, message", [
    ("AB/AB", "rows = 'AB/AB' draws AB / AB, whose devices have no common centroid (A at row 1.5 and column 1, "
              "B at row 1.5 and column 2 of the body); arrange them about the middle, or give matched = false"),
    ("BA/BA", "(A at row 1.5 and column 2, B at row 1.5 and column 1 of the body)"),
    ("AAB/ABB", "(A at row 1.33333 and column 1.33333, B at row 1.66667 and column 2.66667 of the body)"),
    ("ABA/BAB", "(A at row 1.33333 and column 2, B at row 1.66667 and column 2 of the body)"),
    ("BAB/ABA", "(A at row 1.66667 and column 2, B at row 1.33333 and column 2 of the body)"),
    ("ABBA/ABAB", "(A at row 1.5 and column 2.25, B at row 1.5 and column 2.75 of the body)"),
    ("ABBA/BABA", "(A at row 1.5 and column 2.75, B at row 1.5 and column 2.25 of the body)"),
], ids=["columns_apart", "columns_apart_mirrored", "both_apart", "rows_apart", "rows_apart_mirrored",
        "one_slot_off", "one_slot_off_mirrored"])
def test_device_array_without_centroid_refused(rows, message):
    # one slot off a centroid either way, and a pattern whose columns agree while its rows do not
    with pytest.raises(CellError, match=re.escape(message)) as error:
        device_array(rows=rows)
    print(f"refused {rows}: {error.value}")

    # the same rows are drawn as an unmatched array
    cell = device_array(rows=rows, matched=False)
    print(f"{rows} unmatched: {cell.pattern_text}, not applicable {sorted(cell.not_applicable)}")
    assert cell.matched == ()
    assert cell.not_applicable["centroid"] == "no matched group is declared"


@pytest.mark.parametrize("rows", ["AB/BA", "ABBA/BAAB", "ABAB/BABA", "ABC/CBA", "A B/B A", "AAAA", "A"])
def test_device_array_with_centroid_drawn(rows):
    cell = device_array(rows=rows)
    letters = sorted(set(cell.pattern) - {"D"})
    centres = {letter: centroid(cell, letter) for letter in letters}
    print(f"{rows}: {cell.pattern_text}, centroids {centres}")
    assert len(set(centres.values())) == 1
    assert cell.matched == (tuple((f"G{letter}", f"D{letter}", "S") for letter in letters) if len(letters) > 1 else ())


def test_device_array_spaces_ignored():
    # spaces inside a row are ignored, as in device_row's pattern
    assert device_array(rows="A B/B A").rows == device_array(rows="AB/BA").rows
    assert device_array(rows=" ABBA / BAAB ").rows == device_array(rows="ABBA/BAAB").rows
    with pytest.raises(CellError, match=re.escape("rows = 'AB/ /BA': give rows of equal length, separated by /")):
        device_array(rows="AB/ /BA")


@pytest.mark.parametrize("value, message", [
    ("maybe", "matched = 'maybe' is not true or false"),
    (1, "matched = 1 is not true or false"),
])
def test_device_array_matched_flag(value, message):
    with pytest.raises(CellError, match=re.escape(message)):
        device_array(rows="A", matched=value)


@pytest.mark.parametrize("nets, message", [
    ("A=DA,G,S/B=da,G,S", "nets = 'A=DA,G,S/B=da,G,S': DA and da differ only in case, which signoff's LVS does not "
                          "tell apart; give them different names"),
    ("A=da,G,S/B=DA,G,S", "nets = 'A=da,G,S/B=DA,G,S': da and DA differ only in case"),
    ("A=X,G,S B=Y,g,S", "G and g differ only in case"),
    ("A=X,G,S B=Y,G,s", "S and s differ only in case"),
    ("A=X,G,b B=Y,G,S", "nets = 'A=X,G,b B=Y,G,S': b is the ring's net B (case does not count), and no device "
                        "terminal may be on it"),
    ("A=X,G,S B=B,G,S", "B is the ring's net B (case does not count)"),
], ids=["upper_first", "lower_first", "gate", "source", "ring_lower", "ring_upper"])
def test_device_row_nets_apart_in_case_refused(nets, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        device_row(pattern="ABBA", nets=nets)
    print(f"refused {nets}: {error.value}")


def test_device_row_nets_of_one_spelling_drawn():
    # one net named twice in one spelling is a shared net, not a clash
    cell = device_row(pattern="ABBA", nets="A=DA,G,S/B=DB,G,S")
    print(f"{cell.pattern_text}: ports {cell.ports}")
    assert cell.ports == ("DA", "G", "S", "DB", "B")


def test_cc2d_rows_cross():
    # four units per side alternate in each row and cross between the rows
    cell = pair_cc2d(units_per_side=4)
    print(cell.pattern_text)
    assert cell.pattern_text == "D A B A B D / D B A B A D"
    assert centroid(cell, "A") == centroid(cell, "B")


def test_device_array_ports_and_dummy_rows():
    cell = device_array(rows="ABC/BCA/CAB")
    print(f"{cell.pattern_text}: ports {cell.ports}")
    assert cell.ports == ("DA", "GA", "DB", "GB", "DC", "GC", "S", "B")
    assert cell.rows[0] == cell.rows[-1] == ("D",) * 5
    assert all(row[0] == row[-1] == "D" for row in cell.rows)


@pytest.mark.parametrize("name", sorted(name for name in CELLS if isinstance(make_cell(name), Array)))
def test_netlist_nets_of_every_slot(name):
    cell = make_cell(name)
    lines = [line for line in cell_lines(cell) if line.startswith("X")]
    print(f"{name}: {len(lines)} instances")
    assert len(lines) == len(cell.pattern)
    nets = {letter: (drain, gate) for letter, drain, gate in cell.devices}
    for line in lines:
        drain, gate, source, bulk = line.split()[1:5]
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
        assert bulk == "B", line
        if line[1] == "D":
            # a dummy beside a device sits on S; one in a row of dummies or on an island is all on B
            allowed = [("B", "B", "B")] if cell.unit_islands else [("S", "B", "S"), ("B", "B", "B")]
            assert (drain, gate, source) in allowed, line
        else:
            assert (drain, gate, source) == (*nets[line[1]], cell.source_of(line[1])), line


def test_device_row_sources_and_islands():
    # the bias core's pair: different sources, so every unit stands on an island of its own
    cell = device_row()
    print(f"{cell.pattern_text}: ports {cell.ports}, matched {cell.matched}")
    assert cell.ports == ("NB", "VSS", "PB", "RS", "B")
    assert cell.matched == (("NB", "NB", "VSS"), ("NB", "PB", "RS"))
    assert cell.unit_islands
    assert cell.nets("D", cell.rows[0]) == ("B", "B", "B")

    # one source net: the units abut and the dummies share it
    shared = device_row(pattern="ABBA", nets="A=D1,G1,S B=D2,G2,S")
    print(f"{shared.pattern_text}: ports {shared.ports}")
    assert not shared.unit_islands
    assert shared.nets("D", shared.rows[0]) == ("S", "B", "S")


@pytest.mark.parametrize("settings, pattern, unit", [
    ({"pattern": "AB", "split": True, "w": 96.8, "ng": 8, "nets": "A=X,G,S1 B=Y,G,S2"}, "D A B B A D", (48.4, 4)),
    ({"pattern": "BAB", "split": True, "w": 8.0, "ng": 4, "nets": "A=X,G,S1 B=Y,G,S2"}, "D B A B B A B D", (4.0, 2)),
    ({"pattern": "AAAA", "nets": "A=X,G,S"}, "D A A A A D", (19.8, 2)),
    ({"pattern": "ABC", "matched": False, "nets": "A=X,G,S B=Y,G,S C=Z,G,S"}, "D A B C D", (19.8, 2)),
], ids=["pair_split", "three_split", "one_device", "unmatched"])
def test_device_row_patterns(settings, pattern, unit):
    cell = device_row(**settings)
    print(f"{settings}: {cell.pattern_text}, unit {cell.unit.w:g} um over {cell.unit.ng} fingers")
    assert cell.pattern_text == pattern
    assert (cell.unit.w, cell.unit.ng) == unit
    if cell.matched:
        letters = sorted(set(cell.pattern) - {"D"})
        assert len({centroid(cell, letter) for letter in letters}) == 1


@pytest.mark.parametrize("settings, message", [
    ({"pattern": "AB"}, "pattern = 'AB' draws AB, whose devices have no common centroid (A at slot 1, B at slot 2"),
    ({"pattern": "BBA"}, "whose devices have no common centroid (A at slot 3, B at slot 1.5"),
    ({"pattern": "AB", "split": True, "ng": 2}, "ng = 2: a split unit needs a finger count that is a multiple of 4"),
    ({"pattern": "AB", "split": True, "ng": 6}, "ng = 6: a split unit needs a finger count that is a multiple of 4"),
    ({"pattern": "ADA"}, "pattern = 'ADA': give one row of capital letters other than D"),
    ({"pattern": ""}, "pattern = '': give one row of capital letters"),
    ({"nets": "A=NB,NB,VSS"}, "the pattern's devices are A B; no nets for B"),
    ({"nets": "A=NB,NB,VSS B=PB,NB,RS C=X,Y,Z"}, "C is not in the pattern"),
    ({"nets": "A=NB,NB B=PB,NB,RS"}, "give LETTER=DRAIN,GATE,SOURCE for every device, separated by spaces or /, not 'A=NB,NB'"),
    ({"nets": "A=NB,NB,VSS A=PB,NB,RS"}, "device A is given twice"),
    ({"nets": "A=NB,NB,B B=PB,NB,RS"},
     "B is the ring's net B (case does not count), and no device terminal may be on it"),
    ({"split": "yes"}, "split = 'yes' is not true or false"),
    ({"ring": 0}, "ring = 0 is not true or false"),
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
], ids=["uncentred", "uncentred_three", "split_two_fingers", "split_six_fingers", "dummy_letter", "empty",
        "nets_missing", "nets_extra", "nets_short", "nets_twice", "nets_on_ring", "split_word", "ring_number",
        "wrong_kit"])
def test_device_row_refused(settings, message):
    with pytest.raises(CellError, match=re.escape(message)) as error:
        device_row(**settings)
    print(f"refused {settings}: {error.value}")


def test_ring_false_is_read_from_the_command_line():
    cell = make_cell("pair_abba", ["ring=false"])
    print(f"{cell.name}: ring drawn {cell.with_ring}, not applicable {sorted(cell.not_applicable)}")
    assert not cell.with_ring
    assert sorted(cell.not_applicable) == ["dummies", "latchup", "ring"]
    assert make_cell("pair_abba", ["ring=True"]).with_ring
    with pytest.raises(CellError, match=re.escape("ring = 'off' is not true or false")):
        make_cell("pair_abba", ["ring=off"])


SWEEP = [
    ("pair_cc2d", ["units_per_side=4"]),
    ("pair_cc2d", ["w=20u", "l=1u", "ng=4"]),
    ("mirror_n1to4", ["ratio=1", "reference_units=2"]),
    ("mirror_p1to4", ["ratio=2", "w=8u"]),
    ("device_array", ["rows=AABB/BBAA", "w=4u", "l=0.5u"]),
    ("device_array", ["device=sg13_hv_pmos", "rows=A"]),
    ("device_array", ["rows=ABBA/BAAB/ABBA", "w=20u", "l=4u"]),
    ("device_row", ["pattern=AB", "split=true", "w=8u", "ng=4", "nets=A=X,G,S1/B=Y,G,S2"]),
    ("device_row_pair_p", ["l=0.5u", "ring=false"]),
    ("mirror_n1to4", ["ring=false"]),
    ("pair_cc2d", ["ring=false"]),
    ("rppd_array", ["ring=false", "count=2"]),
    ("cap_cmim_array", ["ring=false"]),
]


def test_size_sweep_builds(tmp_path, catalogue_step, realise):
    # describe every size in one catalogue run
    requests = [" ".join([name, *settings]) for name, settings in SWEEP]
    result = catalogue_step(requests, tmp_path / "catalogue")
    assert result.returncode == 0, result.stderr

    # place, route and realise each
    for index, (name, settings) in enumerate(SWEEP):
        out = tmp_path / f"size{index}"
        command = [str(ROOT / ".venv-laygo2/bin/python"), "-m", "drape.build",
                   "--catalogue", str(tmp_path / "catalogue"), "--out", str(out), name]
        for setting in settings:
            command += ["--set", setting]
        built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
        print(f"{name} {settings}: {built.stdout.strip() or built.stderr.strip()}")
        assert built.returncode == 0, built.stderr
        done = realise(out / f"{name}.json", out / f"{name}.gds")
        assert done.returncode == 0, done.stderr

        # a MOS cell with its ring keeps its ring closed and every device within reach of a tie
        cell = make_cell(name, settings)
        if isinstance(cell, Array) and cell.with_ring:
            checks = [sys.executable, "-m", "drape.checks", str(out / f"{name}.gds"), "--check", "ring",
                      "--check", "latchup"]
            checked = subprocess.run(checks, cwd=ROOT, capture_output=True, text=True, timeout=300)
            print("\n".join(line for line in checked.stdout.splitlines() if line.startswith(("PASS", "FAIL", "VIOL"))))
            assert checked.returncode == 0, checked.stdout + checked.stderr
