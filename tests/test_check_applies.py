"""Checks that apply to each library cell"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from drape.checks.__main__ import CHECKS, declared_groups, main
from drape.library import CELLS, make_cell
from layout_case import load_case, write_gds

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds"

# the checks that each kind of cell is exempt from
EXEMPT = {
    "cap_cmim_array": {"centroid", "dummies", "ring", "latchup"},
    "cap_cmim_array_decoupling": {"dummies", "ring", "latchup"},
    "rppd_array": {"centroid"},
    "rppd_array_bias": {"centroid"},
}


def labelled_case(name, ports):
    """The ring case under another name, its ring labelled with B (or the first port) and every other port on a
    Metal2 island of its own, so its labels are the ports of the library cell."""
    case = load_case("ring_nmos")
    on_ring = "B" if "B" in ports else ports[0]
    shapes, labels = list(case["shapes"]), [["Metal1.text", on_ring, 5.0, -0.35]]
    for index, port in enumerate(port for port in ports if port != on_ring):
        x = 20.0 + 3.0 * index
        shapes.append(["Metal2", x, 0.0, x + 1.0, 1.0])
        labels.append(["Metal2.text", port, x + 0.5, 0.5])
    return dict(case, cell=name, shapes=shapes, labels=labels)


def run_all(name, tmp_path, capsys, *options, ports=None):
    """Run the command on a small GDS whose top cell has the given name and whose labels are the ports of that
    library cell (or the given ports); the exit code and the output."""
    if ports is None:
        ports = make_cell(name).ports if name in CELLS else ("VSS",)
    path = write_gds(labelled_case(name, ports), tmp_path / f"{name}.gds")
    capsys.readouterr()
    code = main([str(path), *options])
    output = capsys.readouterr().out
    print(output)
    return code, output


@pytest.mark.parametrize("name", sorted(CELLS))
def test_declared_checks_are_known(name):
    declared = getattr(make_cell(name), "not_applicable", {})
    print(f"{name}: {declared or 'every check applies'}")
    assert set(declared) <= set(CHECKS)
    assert all(reason.strip() for reason in declared.values())
    assert set(declared) == EXEMPT.get(name, set())


@pytest.mark.parametrize("name", sorted(CELLS))
def test_command_skips_what_the_cell_declares(name, tmp_path, capsys):
    declared = getattr(make_cell(name), "not_applicable", {})
    _, output = run_all(name, tmp_path, capsys)
    skipped = dict(re.findall(rf"^N/A (\w+): {name}: (.+)$", output, re.M))
    ran = set(re.findall(r"^== (\w+): ", output, re.M))
    assert skipped == declared
    assert ran == set(CHECKS) - set(declared)
    assert f"{len(declared)} not applicable" in output.splitlines()[-1]


def test_unknown_cell_runs_every_check(tmp_path, capsys):
    _, output = run_all("ring_nmos", tmp_path, capsys)
    assert "N/A" not in output
    assert set(re.findall(r"^== (\w+): ", output, re.M)) == set(CHECKS)


def test_named_check_always_runs(tmp_path, capsys):
    # ring and latchup pass on this drawing, so they run under the capacitor's name although it is exempt
    code, output = run_all("cap_cmim_array", tmp_path, capsys, "--check", "ring", "--check", "latchup")
    assert code == 0
    assert "N/A" not in output
    assert "PASS ring: cap_cmim_array" in output and "PASS latchup: cap_cmim_array" in output


def test_not_applicable_is_no_failure(tmp_path, capsys):
    # spacing alone runs on the single capacitor's name and passes on this drawing
    code, output = run_all("cap_cmim_array", tmp_path, capsys)
    assert code == 0
    assert output.splitlines()[-1] == "checks: 0 failed, 0 could not run, 4 not applicable"


@pytest.mark.parametrize("name, groups", [
    ("cap_cmim_array", []),
    ("cap_cmim_array_decoupling", [(("PLUS_A",), ("PLUS_B",))]),
    ("rppd_array", []),
    ("pair_abba", [(("G1", "D1", "S"), ("G2", "D2", "S"))]),
    ("ring_nmos", []),
])
def test_declared_groups(name, groups):
    assert declared_groups(name) == groups


def test_single_capacitor_centroid_cannot_run(tmp_path, capsys):
    code, output = run_all("cap_cmim_array", tmp_path, capsys, "--check", "centroid")
    assert code == 2
    assert "CANNOT RUN centroid: cap_cmim_array: no matched group is declared" in output


def renamed(built, name, folder):
    """A built GDS with its top cell renamed, as if another size of the named library cell had been drawn."""
    layout = db.Layout()
    layout.read(str(BUILT / f"{built}.gds"))
    layout.top_cell().name = name
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"{built} renamed {name} -> {path}")
    return path


def run_built(path, capsys, *options):
    capsys.readouterr()
    code = main([str(path), *options])
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_group_follows_settings():
    assert declared_groups("cap_cmim_array", ["capacitors=2"]) == [(("PLUS_A",), ("PLUS_B",))]
    assert declared_groups("device_row", ["nets=A=XP,XP,XP1 B=GN,XP,GP"]) == [(("XP", "XP", "XP1"), ("XP", "GN", "GP"))]
    assert declared_groups("device_array", ["rows=AB/AB matched=false"]) == []


def test_two_capacitors_held_to_their_group(tmp_path, capsys):
    path = renamed("cap_cmim_array_decoupling", "cap_cmim_array", tmp_path)

    # at the settings it was drawn with, PLUS_A and PLUS_B must share a centroid
    code, output = run_built(path, capsys, "--set", "capacitors=2")
    assert code == 0
    assert "PASS centroid: cap_cmim_array, 0 violations" in output
    assert output.splitlines()[-1] == "checks: 0 failed, 0 could not run, 3 not applicable"

    # at the library's own size the labels are not its ports, so neither its N/A nor its group is taken
    code, output = run_built(path, capsys)
    assert code == 2
    assert "N/A" not in output
    assert ("CANNOT RUN centroid: cap_cmim_array: the GDS is labelled MINUS PLUS_A PLUS_B, but the library's "
            "cap_cmim_array at its own size has the ports PLUS MINUS; give the settings that it was drawn with "
            "(--set NAME=VALUE) or its matched group (--group)") in output

    # a group given by hand is held
    code, output = run_built(path, capsys, "--check", "centroid", "--group", "PLUS_A,PLUS_B")
    assert code == 0


def test_row_with_other_nets(tmp_path, capsys):
    path = renamed("device_row_pair_p", "device_row", tmp_path)
    code, output = run_built(path, capsys, "--check", "centroid")
    assert code == 2
    assert ("CANNOT RUN centroid: device_row: the GDS is labelled B GN GP XP XP1, but the library's device_row at "
            "its own size has the ports NB VSS PB RS B; give the settings") in output

    # with the nets it was drawn with, the group is read from them
    code, output = run_built(path, capsys, "--set", "nets=A=XP,XP,XP1 B=GN,XP,GP")
    assert code == 0
    assert "group 1: device XP/XP/XP1: " in output and "group 1: device XP/GN/GP: " in output
    assert output.splitlines()[-1] == "checks: 0 failed, 0 could not run, 0 not applicable"

    # settings that still leave other ports are named in the message
    code, output = run_built(path, capsys, "--check", "centroid", "--set", "nets=A=XP,XP,XP1 B=GN,XP,GQ")
    assert code == 2
    assert ("the GDS is labelled B GN GP XP XP1, but the library's device_row with --set nets=A=XP,XP,XP1 "
            "B=GN,XP,GQ has the ports XP XP1 GN GQ B") in output


def test_settings_of_a_ring_free_cell(tmp_path, capsys):
    code, output = run_all("pair_abba", tmp_path, capsys, "--set", "ring=false")
    skipped = set(re.findall(r"^N/A (\w+): pair_abba: ", output, re.M))
    assert skipped == {"ring", "latchup", "dummies"}


def test_settings_need_a_library_cell(tmp_path, capsys):
    code, output = run_all("ring_nmos", tmp_path, capsys, "--set", "w=30u")
    assert code == 2
    cannot = re.findall(r"^CANNOT RUN (\w+): (.*)$", output, re.M)
    assert [check for check, _ in cannot] == list(CHECKS)
    assert {text for _, text in cannot} == {"ring_nmos is not a cell of the library, so --set does not apply to it"}


def test_labels_other_than_the_ports(tmp_path, capsys):
    # one port missing, and one label too many, each fail the centroid check and drop the exemptions
    for ports, found in ((("G1", "G2", "D1", "D2", "B"), "B D1 D2 G1 G2"),
                         (("G1", "G2", "D1", "D2", "S", "B", "X"), "B D1 D2 G1 G2 S X")):
        code, output = run_all("pair_abba", tmp_path, capsys, "--check", "centroid", ports=ports)
        assert code == 2
        assert (f"CANNOT RUN centroid: pair_abba: the GDS is labelled {found}, but the library's pair_abba at its "
                f"own size has the ports G1 G2 D1 D2 S B") in output
    code, output = run_all("cap_cmim_array", tmp_path, capsys, ports=("PLUS_A", "PLUS_B", "MINUS"))
    assert "N/A" not in output
    assert code == 2
