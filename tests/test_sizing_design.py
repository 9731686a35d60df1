"""Sizing of opamp_r2r"""

import tomllib

import pytest

from conftest import ROOT
from drape.sizing import design
from drape.sizing.__main__ import main


def test_missing_tables_write_nothing(tmp_path, capsys):
    out = tmp_path / "sizing" / "opamp_r2r.toml"
    out.parent.mkdir()
    assert main(["--tables", str(tmp_path / "no_tables"), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "error:" in error
    assert not out.exists()


def test_garbled_table_writes_nothing(tmp_path, capsys):
    # one table of a full set, cut short, stops the sizing before anything is written
    tables = tmp_path / "tables"
    tables.mkdir()
    built = ROOT / "build" / "sizing" / "tables"
    assert built.is_dir(), "build/sizing/tables is missing: run make sizing first"
    for path in built.glob("*.csv"):
        (tables / path.name).write_text(path.read_text())
    victim = sorted(tables.glob("*.csv"))[0]
    victim.write_text("\n".join(victim.read_text().splitlines()[:5]) + "\n1.0,garbled\n")
    out = tmp_path / "opamp_r2r.toml"
    assert main(["--tables", str(tables), "--out", str(out)]) == 2
    print(capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("width, fingers, expected", [(96.83, 8, 96.8), (0.2, 2, 0.6), (19.77, 2, 19.8),
                                                      (12.125 * 8, 8, 96.8)])
def test_finger_grid(width, fingers, expected):
    assert design.round_width(width, fingers) == pytest.approx(expected)
    assert round(design.round_width(width, fingers) / fingers * 100) % 10 == 0


def test_rppd_length_by_hand():
    # 18.05 kohm at 260 ohm a square and 1 um wide is 69.4 um
    assert design.rppd_length(18050.0, 260.0) == pytest.approx(69.4)


def test_kit_sheet_resistance():
    # cornerRES.lib gives 260 ohm a square at typ, 234 at bcs and 286 at wcs
    values = {corner: design.kit_sheet_resistance(corner) for corner in ("typ", "bcs", "wcs")}
    print(values)
    assert values == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    with pytest.raises(design.SizingError, match="no rsh_rppd in section res_nokit"):
        design.kit_sheet_resistance("nokit")


def test_committed_plan():
    # the committed file keeps the ff_hot goal of finding 6 in its plan
    data = tomllib.loads((ROOT / "sizing" / "opamp_r2r.toml").read_text())
    plan = data["plan"]
    print(plan)
    assert 0 < plan["iq_a"] < design.IQ_FF_HOT_GOAL
    assert plan["iq_a"] == pytest.approx(sum(design.STAGES.values()) * plan["core_current_a"], rel=1e-3)
