"""Checks that apply to each library cell"""

import re

import pytest

from drape.cells import CELLS, make_cell
from drape.checks.__main__ import CHECKS, declared_groups, main
from layout_case import load_case, write_gds

# the checks that each kind of cell is exempt from
EXEMPT = {
    "cap_cmim_array": {"centroid", "dummies", "ring", "latchup"},
    "cap_cmim_array_decoupling": {"dummies", "ring", "latchup"},
    "rppd_array": {"centroid"},
    "rppd_array_bias": {"centroid"},
}


def run_all(name, tmp_path, capsys, *options):
    """Run the command on a small GDS whose top cell has the given name; the exit code and the output."""
    path = write_gds(dict(load_case("ring_nmos"), cell=name), tmp_path / f"{name}.gds")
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
