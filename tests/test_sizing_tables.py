"""gm/ID tables of the thick-oxide devices"""

import math

import numpy as np
import pytest
from spicelib import RawRead

from drape import runner
from drape.sizing import tables
from drape.sizing.tables import SizingError

CORNERS = tables.read_corners()
ONE = {"corners": ["tt"], "lengths": [1.0], "devices": ["sg13_hv_nmos"]}
ONE_NAME = "sg13_hv_nmos_l1_tt.csv"

# EKV-like device of the synthetic tables
THRESHOLD_V = 0.6
SLOPE = 1.3
THERMAL_V = 0.02585
SPECIFIC_A = 2e-6


def synthetic(device="sg13_hv_nmos", length=1.0, corner="tt"):
    """A table of an EKV-like device whose gm/ID falls over the whole grid."""
    made = CORNERS[corner]
    vgs = tables.VGS_GRID_V.copy()
    drive = (vgs - THRESHOLD_V) / (2 * SLOPE * THERMAL_V)
    level = np.log1p(np.exp(drive))
    current = SPECIFIC_A * level ** 2
    gm = SPECIFIC_A * 2 * level / (1 + np.exp(-drive)) / (2 * SLOPE * THERMAL_V)
    gds = 0.05 * current
    cgg = 2e-14 + 1e-14 * np.tanh(drive)
    width = tables.WIDTH_UM
    return tables.Table(
        device=device, length_um=float(length), corner=corner, process=made.process, temp_c=made.temp_c,
        vdd_v=made.vdd_v, vds_v=tables.VDS_V, width_um=width, fingers=tables.FINGERS, command="synthetic table",
        vgs_v=vgs, id_a=current, gm_over_id_per_v=gm / current, id_over_w_a_per_um=current / width,
        gds_over_id_per_v=gds / current, cgg_over_w_f_per_um=cgg / width, intrinsic_gain=gm / gds)


def write_set(folder, devices=tables.DEVICES, lengths=tables.LENGTHS_UM, corners=tuple(CORNERS)):
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        for length in lengths:
            for corner in corners:
                tables.write_table(folder / f"{tables.table_name(device, length, corner)}.csv",
                                   synthetic(device, length, corner))
    count = len(list(folder.glob("*.csv")))
    print(f"wrote {count} synthetic tables in {folder}")
    return folder


def edit(path, change):
    """Rewrite a table's text through change(lines) -> lines."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    print(f"edited {path.name}: {path.read_text().splitlines()[0][:90]} ...")


# corners and choices

def test_corners_come_from_the_limits_file():
    print({name: (corner.process, corner.temp_c, corner.vdd_v) for name, corner in CORNERS.items()})
    assert list(CORNERS) == ["tt", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
    assert CORNERS["ss_hot"] == tables.Corner("ss_hot", "ss", 125.0, 3.0)
    assert CORNERS["ff_cold"] == tables.Corner("ff_cold", "ff", -40.0, 3.6)
    assert CORNERS["sf"] == tables.Corner("sf", "sf", 27.0, 3.3)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "typ"\nvdd = 3.3\ntemp = 27\n', "process 'typ'"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "3.3"\ntemp = 27\n', "vdd '3.3' is not a number"),
    ('[[corner]]\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n', "has no name"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
     '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n', "named twice"),
    ('kind = "analog"\n', "no [[corner]]"),
    ('[[corner]\nname = "tt"\n', "opamp.limits.toml"),
])
def test_garbled_limits_file_is_refused(tmp_path, text, message):
    path = tmp_path / "opamp.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message.replace("[", r"\[")) as error:
        tables.read_corners(path)
    print(f"refused: {error.value}")


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="cannot read the corners") as error:
        tables.choose_corners(limits=tmp_path / "nothing.toml")
    print(f"refused: {error.value}")


@pytest.mark.parametrize("choice, message", [
    ({"corners": ["tt", "ss_cold"]}, "unknown corner 'ss_cold': opamp.limits.toml names tt, ss_hot"),
    ({"corners": ["tt", "tt"]}, "give each corner once"),
    ({"lengths": [1.0, -2.0]}, "length -2.0 is not a positive length"),
    ({"lengths": [1.0, float("nan")]}, "length nan"),
    ({"devices": ["sg13_lv_nmos"]}, "unknown device 'sg13_lv_nmos'"),
])
def test_refused_sweep_writes_nothing(tmp_path, choice, message):
    # a new folder is never made
    folder = tmp_path / "tables"
    with pytest.raises(SizingError, match=message) as error:
        tables.sweep(folder, **choice)
    print(f"refused: {error.value}")
    assert not folder.exists()

    # an existing folder is left as it was
    folder.mkdir()
    with pytest.raises(SizingError, match=message):
        tables.sweep(folder, **choice)
    assert list(folder.iterdir()) == []


def test_failed_run_writes_no_table(tmp_path, monkeypatch):
    def fail(decks, folder, workers=None):
        raise runner.StudyError(f"{folder}: ngspice exit 1: planted failure of {len(decks)} decks")

    monkeypatch.setattr(runner, "run_all", fail)
    folder = tmp_path / "tables"
    with pytest.raises(SizingError, match="planted failure of 2 decks") as error:
        tables.sweep(folder, corners=["tt"], lengths=[1.0])
    print(f"refused: {error.value}")
    assert not list(tmp_path.rglob("*.csv"))


def test_decks_follow_the_corner():
    corner = CORNERS["ss_hot"]
    nmos = tables.deck("sg13_hv_nmos", 2.0, corner, "sg13_hv_nmos_l2_ss_hot")
    pmos = tables.deck("sg13_hv_pmos", 0.5, corner, "sg13_hv_pmos_l0.5_ss_hot")
    print(pmos)
    for text in (nmos, pmos):
        assert text.startswith("* gm/ID sweep of sg13_hv_")
        assert ".lib cornerMOShv.lib mos_ss\n" in text and ".temp 125\n" in text
        assert "dc vgate 0.3 1.8 0.01\n" in text and "ac lin 1 1e+06 1e+06\n" in text
    assert "XM1 d g 0 0 sg13_hv_nmos w=10u l=2u ng=2\n" in nmos
    assert "Vsupply s 0 3\n" in pmos and "XM1 d g s s sg13_hv_pmos w=10u l=0.5u ng=2\n" in pmos
    assert "write sg13_hv_pmos_l0.5_ss_hot.raw " in pmos


# reading

def test_round_trip(tmp_path):
    table = synthetic("sg13_hv_pmos", 0.5, "ff_cold")
    path = tmp_path / "table.csv"
    tables.write_table(path, table)
    print(path.read_text().splitlines()[0])
    again = tables.read_table(path, "sg13_hv_pmos", 0.5, "ff_cold")
    assert again.key == ("sg13_hv_pmos", 0.5, "ff_cold")
    assert (again.temp_c, again.vdd_v, again.command) == (-40.0, 3.6, "synthetic table")
    for column in tables.COLUMNS:
        np.testing.assert_allclose(getattr(again, column), getattr(table, column), rtol=1e-9)


def test_complete_set_loads(tmp_path):
    folder = write_set(tmp_path / "tables")
    loaded = tables.load(folder)
    print(f"loaded {len(loaded)} tables")
    assert len(loaded) == 2 * 4 * 6
    assert loaded[("sg13_hv_pmos", 4, "fs")].process == "fs"


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(SizingError, match="tables folder .* is missing") as error:
        tables.load(tmp_path / "nothing")
    print(f"refused: {error.value}")


def test_missing_table_is_refused(tmp_path):
    folder = write_set(tmp_path / "tables")
    (folder / "sg13_hv_pmos_l2_ss_hot.csv").unlink()
    with pytest.raises(SizingError, match="1 of 48 tables missing: sg13_hv_pmos_l2_ss_hot.csv") as error:
        tables.load(folder)
    print(f"refused: {error.value}")


def test_missing_corner_is_refused(tmp_path):
    folder = write_set(tmp_path / "tables", corners=[name for name in CORNERS if name != "fs"])
    with pytest.raises(SizingError, match="8 of 48 tables missing: sg13_hv_nmos_l0.5_fs.csv") as error:
        tables.load(folder)
    print(f"refused: {error.value}")


def test_unknown_corner_is_refused_on_load(tmp_path):
    folder = write_set(tmp_path / "tables", **{key: ONE[key] for key in ("lengths", "devices")})
    with pytest.raises(SizingError, match="unknown corner 'ss_cold'") as error:
        tables.load(folder, corners=["ss_cold"], lengths=[1.0], devices=["sg13_hv_nmos"])
    print(f"refused: {error.value}")

    # a table whose header names a corner the specification lacks
    path = folder / ONE_NAME
    edit(path, lambda lines: [lines[0].replace("corner=tt", "corner=ss_cold")] + lines[1:])
    with pytest.raises(SizingError, match="unknown corner 'ss_cold'") as error:
        tables.read_table(path)
    print(f"refused: {error.value}")


def drop_column(lines, index):
    return [lines[0]] + [",".join(cell for number, cell in enumerate(line.split(",")) if number != index)
                         for line in lines[1:]]


def swap_columns(lines, first, second):
    swapped = [lines[0]]
    for line in lines[1:]:
        cells = line.split(",")
        cells[first], cells[second] = cells[second], cells[first]
        swapped.append(",".join(cells))
    return swapped


def set_cell(lines, row, column, text):
    cells = lines[2 + row].split(",")
    cells[column] = text
    return lines[:2 + row] + [",".join(cells)] + lines[3 + row:]


EDITS = {
    "header_not_a_comment": (lambda lines: [lines[0][2:]] + lines[1:], "first line is not a header"),
    "header_number_garbled": (lambda lines: [lines[0].replace("l_um=1 ", "l_um=one ")] + lines[1:],
                              "header l_um: 'one' is not a number"),
    "header_field_missing": (lambda lines: [lines[0].replace("temp_c=27 ", "")] + lines[1:], "header lacks temp_c"),
    "header_field_unknown": (lambda lines: [lines[0].replace("ng=2", "ng=2 seed=1")] + lines[1:],
                             "garbled header field 'seed=1'"),
    "header_quote_open": (lambda lines: [lines[0].replace("command='", "command=\"")] + lines[1:], "garbled header"),
    "header_other_corner": (lambda lines: [lines[0].replace("corner=tt process=tt", "corner=sf process=sf")]
                            + lines[1:], "header says corner sf, expected tt"),
    "header_other_length": (lambda lines: [lines[0].replace("l_um=1 ", "l_um=2 ")] + lines[1:],
                            "header says l_um 2, expected 1"),
    "header_stale_corner": (lambda lines: [lines[0].replace("temp_c=27", "temp_c=25")] + lines[1:],
                            "but corner tt is now tt, 27 C, 3.3 V"),
    "header_other_width": (lambda lines: [lines[0].replace("w_um=10", "w_um=5")] + lines[1:],
                           "header w_um is 5, the tables are made at 10"),
    "value_garbled": (lambda lines: set_cell(lines, 5, 1, "1.2.3e-9"), r"ONE:8: '1.2.3e-9' is not a number"),
    "value_empty": (lambda lines: set_cell(lines, 5, 6, ""), r"ONE:8: '' is not a number"),
    "value_nan": (lambda lines: set_cell(lines, 40, 2, "nan"), "ONE:43: non-finite value 'nan'"),
    "value_inf": (lambda lines: set_cell(lines, 41, 6, "-inf"), "ONE:44: non-finite value '-inf'"),
    "value_missing": (lambda lines: lines[:10] + [lines[10].rsplit(",", 1)[0]] + lines[11:],
                      "ONE:11: 6 values, expected 7"),
    "current_negative": (lambda lines: set_cell(lines, 0, 1, "-2e-10"), "drain current -2e-10 A .* not positive"),
    "column_missing": (lambda lines: drop_column(lines, 4), "column gds_over_id_per_v missing"),
    "column_renamed": (lambda lines: [lines[0], lines[1].replace("intrinsic_gain", "gain")] + lines[2:],
                       "column intrinsic_gain missing"),
    "column_unknown": (lambda lines: [lines[0], lines[1] + ",gm_over_gds"] + lines[2:], "unknown column gm_over_gds"),
    "columns_out_of_order": (lambda lines: swap_columns(lines, 4, 5), "columns out of order"),
    "vgs_not_monotonic": (lambda lines: lines[:22] + [lines[23], lines[22]] + lines[24:],
                          "VGS is not increasing after 0.51 V"),
    "vgs_repeated": (lambda lines: lines[:22] + [lines[22], lines[22]] + lines[24:],
                     "VGS is not increasing after 0.5 V"),
    "rows_missing": (lambda lines: lines[:2], "fewer than two rows"),
    "file_empty": (lambda lines: [], "no header and column line"),
}


@pytest.mark.parametrize("name", sorted(EDITS))
def test_bad_table_is_refused(tmp_path, name):
    change, message = EDITS[name]
    folder = write_set(tmp_path / "tables", **{key: ONE[key] for key in ("lengths", "devices")})
    path = folder / ONE_NAME
    edit(path, change)
    with pytest.raises(SizingError, match=message.replace("ONE", ONE_NAME)) as error:
        tables.load(folder, **ONE)
    print(f"refused: {error.value}")


# lookup

def test_lookup_at_the_ends_of_the_range():
    table = synthetic()
    low, high = tables.gm_over_id_range(table)
    print(f"gm/ID range {low:.4f} to {high:.4f} /V")
    assert high == pytest.approx(table.gm_over_id_per_v[0], rel=1e-12)
    assert low == pytest.approx(table.gm_over_id_per_v[-1], rel=1e-12)

    # just inside both ends
    top = tables.lookup(table, high * (1 - 1e-9))
    bottom = tables.lookup(table, low * (1 + 1e-9))
    print(f"just inside: VGS {top['vgs_v']:.6f} V and {bottom['vgs_v']:.6f} V")
    assert top["vgs_v"] == pytest.approx(tables.VGS_START_V, abs=1e-4)
    assert bottom["vgs_v"] == pytest.approx(tables.VGS_STOP_V, abs=1e-4)

    # just outside both ends
    for target in (high * (1 + 1e-6), low * (1 - 1e-6), float("nan")):
        with pytest.raises(SizingError, match="outside the table's") as error:
            tables.lookup(table, target)
        print(f"refused: {error.value}")


def test_lookup_interpolates_between_rows():
    table = synthetic()

    # on a row, every column is that row's
    row = 50
    values = tables.lookup(table, table.gm_over_id_per_v[row])
    print(f"row {row}: {values}")
    for column in tables.COLUMNS:
        assert values[column] == pytest.approx(getattr(table, column)[row], rel=1e-9)

    # halfway in gm/ID, currents on a log scale and the rest linearly
    target = (table.gm_over_id_per_v[row] + table.gm_over_id_per_v[row + 1]) / 2
    values = tables.lookup(table, target)
    print(f"halfway to row {row + 1}: {values}")
    assert values["vgs_v"] == pytest.approx(table.vgs_v[row] + tables.VGS_STEP_V / 2, rel=1e-9)
    assert values["id_a"] == pytest.approx(math.sqrt(table.id_a[row] * table.id_a[row + 1]), rel=1e-9)
    assert values["intrinsic_gain"] == pytest.approx(
        (table.intrinsic_gain[row] + table.intrinsic_gain[row + 1]) / 2, rel=1e-9)


def test_lookup_skips_a_spike_below_the_monotonic_part():
    table = synthetic()
    table.gm_over_id_per_v[1] = table.gm_over_id_per_v[0] * 1.05
    low, high = tables.gm_over_id_range(table)
    print(f"spike {table.gm_over_id_per_v[1]:.3f} /V at {table.vgs_v[1]} V; range {low:.3f} to {high:.3f} /V")
    assert high == pytest.approx(table.gm_over_id_per_v[1], rel=1e-12)
    assert tables.lookup(table, high)["vgs_v"] == pytest.approx(table.vgs_v[1], rel=1e-12)

    # a dip higher up cuts the part short, so the gm/ID below it is refused
    table = synthetic()
    table.gm_over_id_per_v[29] = table.gm_over_id_per_v[30] * 0.99
    low, high = tables.gm_over_id_range(table)
    print(f"dip at {table.vgs_v[29]} V; range {low:.3f} to {high:.3f} /V")
    assert high == table.gm_over_id_per_v[30]
    with pytest.raises(SizingError, match="outside"):
        tables.lookup(table, table.gm_over_id_per_v[0])


def test_lookup_refuses_a_table_rising_at_the_top():
    table = synthetic()
    table.gm_over_id_per_v[-1] = table.gm_over_id_per_v[-2] * 1.01
    with pytest.raises(SizingError, match="does not fall at the top") as error:
        tables.lookup(table, 10)
    print(f"refused: {error.value}")


def test_lookup_by_current_density():
    table = synthetic()
    row = 70
    values = tables.lookup_current_density(table, table.id_over_w_a_per_um[row])
    print(f"row {row}: {values}")
    for column in tables.COLUMNS:
        assert values[column] == pytest.approx(getattr(table, column)[row], rel=1e-9)
    density = table.id_over_w_a_per_um
    assert tables.lookup_current_density(table, density[-1] * (1 - 1e-9))["vgs_v"] == pytest.approx(1.8, abs=1e-4)
    for target in (density[0] * (1 - 1e-6), density[-1] * (1 + 1e-6)):
        with pytest.raises(SizingError, match="outside the table's") as error:
            tables.lookup_current_density(table, target)
        print(f"refused: {error.value}")


# against ngspice: one short sweep and one separate run

CHECK_STEP_V = 0.005


def check_deck(vgs, frequency):
    """One sg13_hv_pmos in a deck of its own: ID at |VGS| and 5 mV either side, and Cgg from .ac."""
    gate = 3.3 - vgs
    return "\n".join([
        "* sg13_hv_pmos at one bias, written apart from the table decks",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        "Vs s 0 3.3",
        f"Vg g 0 dc {gate:.6f} ac 1",
        "Vd d 0 2.3",
        "XM1 d g s s sg13_hv_pmos w=5u l=1u ng=1",
        "XM2 d g s s sg13_hv_pmos w=5u l=1u ng=1",
        f".dc Vg {gate - CHECK_STEP_V:.6f} {gate + CHECK_STEP_V:.6f} {CHECK_STEP_V}",
        f".ac lin 1 {frequency:g} {frequency:g}",
        ".end",
    ]) + "\n"


def test_table_against_a_separate_run(tmp_path):
    # sweep one device at one length and corner
    made = tables.sweep(tmp_path / "tables", corners=["tt"], lengths=[1.0], devices=["sg13_hv_pmos"], workers=1)
    table = tables.read_table(tmp_path / "tables" / "sg13_hv_pmos_l1_tt.csv", "sg13_hv_pmos", 1.0, "tt")
    assert set(made) == {table.key}
    row = int(np.argmin(abs(table.gm_over_id_per_v - 18)))
    vgs = table.vgs_v[row]
    print(f"table row at |VGS| = {vgs} V: ID {table.id_a[row]:.5g} A, gm/ID {table.gm_over_id_per_v[row]:.4f} /V, "
          f"Cgg/W {table.cgg_over_w_f_per_um[row]:.5g} F/um")

    # run the device again as two 5 um halves, apart from the table sweep
    raw = runner.run_all({"check": check_deck(vgs, 1e6)}, tmp_path / "check", workers=1)["check"]
    plots = {plot.get_plot_name(): plot for plot in RawRead(str(raw), verbose=False).plots}
    print(f"read {raw.name}: plots {sorted(plots)}")
    dc, ac = plots["DC transfer characteristic"], plots["AC Analysis"]

    # a lower gate means a larger |VGS|, and the drain current flows into Vd
    current = np.real(dc.get_wave("i(vd)"))
    gm = (current[0] - current[2]) / (2 * CHECK_STEP_V)
    cgg = -np.imag(ac.get_wave("i(vg)")[0]) / (2 * math.pi * 1e6)
    print(f"separate run: ID {current[1]:.5g} A, gm/ID {gm / current[1]:.4f} /V, Cgg {cgg:.5g} F")

    assert current[1] > 0
    assert table.id_over_w_a_per_um[row] * tables.WIDTH_UM == pytest.approx(current[1], rel=1e-6)
    assert table.gm_over_id_per_v[row] == pytest.approx(gm / current[1], rel=0.01)
    assert table.cgg_over_w_f_per_um[row] * tables.WIDTH_UM == pytest.approx(cgg, rel=0.01)
