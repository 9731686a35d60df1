"""Pelgrom estimate checks"""

import shutil
from pathlib import Path

import pytest

from drape.library import make_cell
from drape.pelgrom import (CARDS, DEVICE_MODELS, PAIRS, PelgromError, agrees, main, mismatch, models_folder,
                           sigma_band, sigma_beta, sigma_pair, sigma_vt)

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cards(tmp_path):
    """A copy of the kit's two files, to be spoiled by a test."""
    for name in (CARDS, DEVICE_MODELS):
        shutil.copy(models_folder() / name, tmp_path / name)
    return tmp_path


def test_kit_cards():
    # read both devices from the installed kit
    nmos = mismatch("sg13_hv_nmos")
    pmos = mismatch("sg13_hv_pmos")
    print(f"kit cards: {nmos}, {pmos}")
    assert nmos.avt == pytest.approx(7e-3)
    assert pmos.avt == pytest.approx(4.5e-3)
    assert nmos.abeta == pytest.approx(5e-3)
    assert pmos.abeta == pytest.approx(4e-3)
    assert nmos.dl == pytest.approx(3e-3)
    assert pmos.dw == pytest.approx(3e-3)


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_sizes_follow_generators(name):
    pair = make_cell(name)
    units = pair.pattern.count("A")
    print(f"{name}: {units} units of {pair.unit.w} um x {pair.unit.l} um a side")
    assert pair.pattern.count("B") == units
    assert PAIRS[name] == (pair.unit.device, pair.unit.w, pair.unit.l, units)


def test_pair_abba_by_hand():
    # sqrt(2) x 7 mV um / sqrt(216 um2) = 0.6736 mV
    card = mismatch("sg13_hv_nmos")
    sigma = sigma_vt(card.avt, 60.0, 1.8, 2)
    print(f"pair_abba threshold term: {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(0.6736e-3, abs=0.05e-6)
    assert sigma_pair(card, 60.0, 1.8, 2) == sigma


def test_beta_term_at_bias():
    # d(beta)/beta per unit is about 0.17%, mostly dl, so near gm/ID 19 it adds under 1% in quadrature
    card = mismatch("sg13_hv_nmos")
    beta = sigma_beta(card, 60.0, 1.8, 2, gm_over_id=19.0)
    total = sigma_pair(card, 60.0, 1.8, 2, gm_over_id=19.0)
    print(f"pair_abba beta term {beta * 1e3:.4f} mV, total {total * 1e3:.4f} mV")
    assert beta == pytest.approx(0.0913e-3, rel=0.01)
    assert total / sigma_vt(card.avt, 60.0, 1.8, 2) == pytest.approx(1.009, abs=0.001)


def test_sample_band():
    # the chi-square band of a 30-sample sigma
    low, high = sigma_band(30)
    print(f"30-sample band: {low:.3f} to {high:.3f}")
    assert low == pytest.approx(0.744, abs=0.002)
    assert high == pytest.approx(1.256, abs=0.002)

    # a factor of two either way is caught, a tenth is not
    expected = 0.6736e-3
    assert not agrees(2 * expected, expected)
    assert not agrees(expected / 2, expected)
    assert agrees(1.1 * expected, expected)
    assert agrees(0.9 * expected, expected)


def test_missing_cards(tmp_path):
    print(f"reading cards from an empty folder {tmp_path}")
    with pytest.raises(PelgromError, match=f"cannot read the kit's mismatch cards: .*{CARDS}"):
        mismatch("sg13_hv_nmos", tmp_path)


def test_missing_device_models(cards):
    (cards / DEVICE_MODELS).unlink()
    with pytest.raises(PelgromError, match=DEVICE_MODELS):
        mismatch("sg13_hv_pmos", cards)


@pytest.mark.parametrize("old, new, says", [
    ("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.0o7", "is not a positive number"),
    ("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = -0.007", "is not a positive number"),
    (".param sg13g2_hv_nmos_factuo_mm", "*.param sg13g2_hv_nmos_factuo_mm", "no line for"),
    ("sg13g2_hv_nmos_dl_mm      = 3e-9", "sg13g2_hv_nmos_dl_mm      = 3e-9 3e-9", "is not a positive number"),
    ("sg13g2_hv_nmos_dw_mm      = 3e-9", "sg13g2_hv_nmos_dw_mm = 3e-9\n.param sg13g2_hv_nmos_dw_mm = 4e-9", "2 lines for"),
], ids=["letter_in_number", "negative", "commented_out", "two_values", "given_twice"])
def test_garbled_cards(cards, old, new, says):
    path = cards / CARDS
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    print(f"garbled: {new!r}")
    with pytest.raises(PelgromError, match=says):
        mismatch("sg13_hv_nmos", cards)


def test_changed_scaling(cards):
    # a card scaled by something else than sqrt(W L) in um2 has unknown units
    path = cards / DEVICE_MODELS
    path.write_text(path.read_text().replace("sqrt(m*l*w*1e12)", "sqrt(m*l*w)"))
    with pytest.raises(PelgromError, match="units cannot be read"):
        mismatch("sg13_hv_nmos", cards)


def test_binary_cards(cards):
    (cards / CARDS).write_bytes(bytes(range(256)))
    with pytest.raises(PelgromError, match="is not text"):
        mismatch("sg13_hv_nmos", cards)


def test_unknown_device():
    with pytest.raises(PelgromError, match="unknown device"):
        mismatch("sg13_lv_nmos")


def test_command(capsys):
    # a sigma twice the estimate fails the command
    assert main(["--simulated", "pair_abba=0.67e-3"]) == 0
    assert main(["--simulated", "pair_abba=1.35e-3"]) == 1
    assert main(["--models", "/nonexistent"]) == 2
    output = capsys.readouterr()
    print(output.out)
    assert "DISAGREES" in output.out
    assert "cannot read" in output.err


VALUES = CASES / "pelgrom_values.csv"


def test_values_case_is_the_signoff_layout():
    # the case is a copy of one signoff run's spec/values.csv
    assert "pair_abba_offset_sigma,\"tt, sigma of 30 samples\",0.0005505361976447864,V,layout" in VALUES.read_text()


@pytest.mark.parametrize("factor, code", [(1.0, 0), (0.55, 1), (2.0, 1), (0.6, 0), (1.44, 0), (1.46, 1)],
                         ids=["as_run", "factor_0.55", "factor_2", "factor_0.6", "factor_1.44", "factor_1.46"])
@pytest.mark.parametrize("pair", ["pair_abba", "pair_cc2d"])
def test_values_against_band(tmp_path, capsys, pair, factor, code):
    # scale one pair's sigma: the 0.999 band of 30 samples runs from 0.591 to 1.449 of the estimate
    card = mismatch(PAIRS[pair][0])
    expected = sigma_vt(card.avt, *PAIRS[pair][1:])
    lines = VALUES.read_text().splitlines()
    lines = [line.replace(line.split(",")[-3], repr(factor * expected)) if line.startswith(f"{pair}_offset_sigma")
             else line for line in lines]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert main(["--values", str(path), "--confidence", "0.999"]) == code
    print(capsys.readouterr().out)


@pytest.mark.parametrize("old, new, says", [
    ("pair_cc2d_offset_sigma,", "pair_cc2d_offset_sigmas,", "0 rows for pair_cc2d_offset_sigma"),
    ("0.0005505361976447864", "0.00055o5", "is not a positive number"),
    ("0.0005505361976447864", "-0.00055", "is not a positive number"),
    ("0.0005505361976447864", "", "is not a positive number"),
    ("\"tt, sigma of 30 samples\",0.0004399", "\"tt, sigma of 3 samples\",0.0004399", "not 'tt, sigma of 30 samples'"),
    ("0.0004399539769457609,V", "0.0004399539769457609,mV", "not 'tt, sigma of 30 samples' in 'V'"),
    ("row,where,value", "row,where,figure", "is not a positive number"),
], ids=["missing_row", "garbled_value", "negative", "empty_value", "other_samples", "other_unit", "no_value_column"])
def test_garbled_values(tmp_path, capsys, old, new, says):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    assert main(["--values", str(path)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert says in error


def test_missing_values(tmp_path, capsys):
    assert main(["--values", str(tmp_path / "values.csv")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_values(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("")
    assert main(["--values", str(tmp_path / "values.csv")]) == 2
    assert "0 rows for pair_abba_offset_sigma" in capsys.readouterr().err
