"""Figures of the pair distortion benches from raw files"""

import math

import numpy as np
import pytest

from transient_case import simulator_grid, write_raw

from drape import sansen
from drape.bench import distortion
from drape.spectrum import SpectrumError

DRAIN = 15e-6


def pair_currents(time, frequency, swing, hd2, hd3, phase3=0.0):
    """Drain currents of a pair whose differential current has the given swing and harmonics."""
    angle = 2 * math.pi * frequency * time
    fundamental = 2 * swing * DRAIN
    difference = fundamental * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle + phase3))
    return {"i(vd1)": DRAIN + difference / 2, "i(vd2)": DRAIN - difference / 2}


@pytest.mark.parametrize("hd2_db, hd3_db", [(-90.0, -55.0), (-55.0, -90.0)])
def test_hd_figures(tmp_path, hd2_db, hd3_db):
    # a 0.2 swing whose HD3 lies a known distance from the square-law pair's x^2/32
    time = simulator_grid(distortion.HD_FREQUENCY, 6, 1000)
    write_raw(tmp_path / "hd.raw", time, pair_currents(time, distortion.HD_FREQUENCY, 0.2,
                                                        10 ** (hd2_db / 20), 10 ** (hd3_db / 20)))
    figures = distortion.hd_figures(tmp_path)
    print(figures)

    # 0.2^2 / 32 = 1.25e-3, or -58.062 dBc
    assert figures["swing_x"] == pytest.approx(0.2, rel=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(hd2_db, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(hd3_db, abs=0.05)
    assert figures["hd3_model_dbc"] == pytest.approx(-58.062, abs=0.001)
    assert figures["hd3_error_db"] == pytest.approx(hd3_db + 58.062, abs=0.05)


def test_im3_figures(tmp_path):
    # a cubic y = u - c u^3: one tone gives HD3 = c A^2/4 over a fundamental of A (1 - 3/4 c A^2), two equal
    # tones give IM3 = 3/4 c A^2 over A (1 - 9/4 c A^2), so 9.54 dB apart as c A^2 goes to zero
    base, (low, high) = distortion.BASE_FREQUENCY, distortion.TONES
    time = simulator_grid(base, 2, 1000 * high)
    amplitude, cubic = 1.0, 0.01
    for name, tones in (("single", (low,)), ("two", (low, high))):
        drive = sum(amplitude * np.sin(2 * math.pi * tone * base * time) for tone in tones)
        output = (drive - cubic * drive ** 3) * DRAIN / 10
        write_raw(tmp_path / f"{name}.raw", time, {"i(vd1)": DRAIN + output / 2, "i(vd2)": DRAIN - output / 2})
    figures = distortion.im3_figures(tmp_path)
    print(figures)
    assert figures["im3_over_hd3_db"] == pytest.approx(20 * math.log10(3 * (1 - 0.75 * cubic) / (1 - 2.25 * cubic)),
                                                       abs=0.01)
    assert figures["hd3_single_dbc"] == pytest.approx(20 * math.log10(0.25 * cubic / (1 - 0.75 * cubic)), abs=0.01)


def test_model_by_hand():
    # the square-law pair at x = 0.2: HD3 = x^2 / 32
    assert sansen.mos_pair_hd3(0.2) == pytest.approx(0.04 / 32, rel=1e-12)


def test_missing_raw(tmp_path, capsys):
    assert distortion.main(["hd", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cannot read raw file" in error


def test_garbled_raw(tmp_path, capsys):
    (tmp_path / "hd.raw").write_text("Title: test\nthis is not a raw file\n")
    assert distortion.main(["hd", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "garbled header line" in error


def test_missing_vector(tmp_path):
    time = simulator_grid(distortion.HD_FREQUENCY, 6, 200)
    currents = pair_currents(time, distortion.HD_FREQUENCY, 0.2, 1e-4, 1e-3)
    write_raw(tmp_path / "hd.raw", time, {"i(vd1)": currents["i(vd1)"]})
    with pytest.raises(SpectrumError, match=r"no vector i\(vd2\)"):
        distortion.hd_figures(tmp_path)


def test_short_record(tmp_path):
    # five and a half periods after the settling period are not a whole record
    time = simulator_grid(distortion.HD_FREQUENCY, 6, 200)[:-100]
    write_raw(tmp_path / "hd.raw", time, pair_currents(time, distortion.HD_FREQUENCY, 0.2, 1e-4, 1e-3))
    with pytest.raises(SpectrumError, match="not an integer number of periods"):
        distortion.hd_figures(tmp_path)


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert distortion.main(["hd"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_prints_figures(tmp_path, capsys):
    time = simulator_grid(distortion.HD_FREQUENCY, 6, 1000)
    write_raw(tmp_path / "hd.raw", time, pair_currents(time, distortion.HD_FREQUENCY, 0.2, 1e-4, 1e-3))
    assert distortion.main(["hd", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("raw:")]
    print("\n".join(lines))
    assert [line.split(" = ")[0] for line in lines] == ["swing_x", "hd2_dbc", "hd3_dbc", "hd3_model_dbc",
                                                          "hd3_error_db"]


def test_pair_bench_against_fourier(tmp_path):
    # the committed bench at tt on the schematic, with ngspice's fourier of the same transient
    from conftest import ROOT, run_deck
    from test_spectrum import read_fourier

    body = (ROOT / "benches" / "pair_abba_hd.sp").read_text().splitlines()
    header = [body[0], ".lib cornerMOShv.lib mos_tt", f".include {ROOT / 'cells' / 'pair_abba.spice'}", ".temp 27",
              ".param vdd=3.3"]
    end = body.index(".endc")
    extra = ["set fourgridsize=4096", "let idd = i(Vd1) - i(Vd2)", "fourier 10k idd"]
    log = run_deck(tmp_path, "\n".join(header + body[1:end] + extra + body[end:]) + "\n")
    magnitudes = read_fourier(log, "idd")
    figures = distortion.hd_figures(tmp_path)

    # fourier reads the last period and drape.spectrum the last five
    theirs = 20 * math.log10(magnitudes[3] / magnitudes[1])
    print(f"HD3: drape.spectrum {figures['hd3_dbc']:.3f} dBc, ngspice fourier {theirs:.3f} dBc; "
          f"swing {figures['swing_x']:.5f} against {magnitudes[1] / (2 * DRAIN):.5f}")
    assert figures["hd3_dbc"] == pytest.approx(theirs, abs=0.5)
    assert figures["swing_x"] == pytest.approx(magnitudes[1] / (2 * DRAIN), rel=1e-3)
