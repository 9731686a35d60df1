"""Source degeneration study: figures from synthetic runs and one schematic run"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from drape import runner
from drape.runner import StudyError
from drape.study import degeneration as study

ROOT = Path(__file__).resolve().parents[1]
GM = 0.287e-3
DRAIN = 15e-6
SWEEP = np.array([-1e-3, 0.0, 1e-3])


def pair_sweep(gm=GM, drain=DRAIN, resistance=0.0, tail=0.6):
    """DC step of a pair with linear devices and equal source resistors."""
    gain = gm / (1 + gm * resistance)
    difference = gain * SWEEP
    first, second = drain + difference / 2, drain - difference / 2
    return {
        "v(v-sweep)": SWEEP.copy(),
        "i(vd1)": first, "i(vd2)": second, "i(vr1)": first, "i(vr2)": second,
        "v(s1)": tail + resistance * first, "v(s2)": tail + resistance * second,
        "v(tail)": np.full(3, tail),
    }


def pair_transient(swing, hd2, hd3, frequency=study.FREQUENCY, periods=6, points=1000):
    """Drain currents of a pair with the given swing and harmonics, on a simulator-like grid."""
    phase = np.linspace(0, periods, periods * points + 1)
    time = (phase + 0.1 / (2 * math.pi) * np.sin(4 * math.pi * phase) / points) / frequency
    angle = 2 * math.pi * frequency * time
    difference = 2 * swing * DRAIN * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))
    return {"time": time, "i(vd1)": DRAIN + difference / 2, "i(vd2)": DRAIN - difference / 2}


# Decks

def test_pair_lines():
    joined = "\n".join(study.pair_lines(None))
    rppd = "\n".join(study.pair_lines(("rppd", 21.69e-6)))
    ideal = "\n".join(study.pair_lines(("ideal", 5642.5), tag="k"))
    print(joined, rppd, ideal, sep="\n---\n")
    assert "Vj1 r1 tail 0" in joined and "Vj2 r2 tail 0" in joined
    assert "XR1 r1 tail 0 rppd w=1e-06 l=2.169e-05" in rppd
    assert "Xa g1 0 d1 vdd s1 0 pair_abba" in rppd and "Xb g2 0 d2 vdd s2 0 pair_abba" in rppd
    assert "R2k r2k tailk 5642.5" in ideal and "Itailk tailk 0 3e-05" in ideal


def test_unknown_resistor_fails():
    with pytest.raises(StudyError, match="unknown resistor"):
        study.pair_lines(("rhigh", 1e-6))


def test_tran_step_meets_spectrum_rule():
    words = study.tran_analysis().split()
    print(study.tran_analysis())
    assert float(words[1]) * study.FREQUENCY == pytest.approx(1e-3)
    assert float(words[2]) * study.FREQUENCY == pytest.approx(study.SETTLE_PERIODS + study.RECORD_PERIODS)


# DC step

def test_pair_step_by_hand():
    # 0.287 mS behind 5 kohm: b1 = 0.287 mS / (1 + 1.435) = 0.11786 mS
    found = study.pair_step(pair_sweep(resistance=5000.0))
    print(found)
    assert found["transconductance_a_per_v"] == pytest.approx(0.287e-3 / 2.435, rel=1e-9)
    assert found["drain_current_a"] == pytest.approx(15e-6)
    for side in ("1", "2"):
        assert found[f"xr{side}_resistance_ohm"] == pytest.approx(5000.0, rel=1e-9)
        assert found[f"xr{side}_incremental_ohm"] == pytest.approx(5000.0, rel=1e-6)


def test_joined_sources_read_zero_ohm():
    found = study.pair_step(pair_sweep())
    print(found)
    assert found["transconductance_a_per_v"] == pytest.approx(GM, rel=1e-9)
    assert found["xr1_resistance_ohm"] == 0.0 and found["xr1_incremental_ohm"] == 0.0


@pytest.mark.parametrize("name", ["i(vd2)", "v(tail)", "i(vr1)", "v(v-sweep)"])
def test_missing_vector_fails(name):
    vectors = pair_sweep(resistance=1000.0)
    del vectors[name]
    print(f"without {name}")
    with pytest.raises(StudyError):
        study.pair_step(vectors)


@pytest.mark.parametrize("sweep", [[-1e-3, 1e-3], [-1e-3, 0.0, 2e-3], [0.0, 1e-3, 2e-3]])
def test_garbled_step_fails(sweep):
    print(f"sweep {sweep}")
    with pytest.raises(StudyError, match="DC step"):
        study.central_slope(sweep, np.zeros(len(sweep)))


def test_not_finite_fails():
    vectors = pair_sweep(resistance=1000.0)
    vectors["i(vd1)"][1] = np.nan
    with pytest.raises(StudyError, match="not finite"):
        study.pair_step(vectors)


def test_negative_drain_current_fails():
    with pytest.raises(StudyError, match="not positive"):
        study.pair_step(pair_sweep(drain=-15e-6))


# Slope factor

def follower(factor):
    return {"v(v-sweep)": SWEEP.copy(), "v(sf)": 0.8 + SWEEP / 2 / factor}


@pytest.mark.parametrize("factor, passes", [(0.999, False), (1.001, True), (1.999, True), (2.001, False)])
def test_slope_factor_limits(factor, passes):
    print(f"gms / gm = {factor}")
    if passes:
        assert study.slope_factor(follower(factor)) == pytest.approx(factor, rel=1e-9)
    else:
        with pytest.raises(StudyError, match="slope factor"):
            study.slope_factor(follower(factor))


# rppd sizing

def test_fit_line_by_hand():
    # 70 ohm of ends and 257 ohm per square of 1 um
    lengths = [5e-6, 20e-6, 80e-6]
    end, per_length, error = study.fit_line(lengths, [70 + 257e6 * length for length in lengths])
    print(end, per_length, error)
    assert end == pytest.approx(70.0, rel=1e-6)
    assert per_length == pytest.approx(257e6, rel=1e-9)
    assert error < 1e-9


@pytest.mark.parametrize("lengths, resistances", [
    ([5e-6, 5e-6], [1355.0, 1355.0]),
    ([5e-6, math.nan], [1355.0, 5000.0]),
    ([5e-6, 20e-6], [5000.0, 1355.0]),
    ([5e-6, 20e-6, 80e-6], [1355.0, 5210.0]),
])
def test_fit_line_fails(lengths, resistances):
    print(lengths, resistances)
    with pytest.raises(StudyError):
        study.fit_line(lengths, resistances)


def test_length_by_hand():
    # (14108 - 70) / 257 ohm/um = 54.62 um
    assert study.length_for(14108.0, 70.0, 257e6) == pytest.approx(54.62e-6, abs=1e-12)


@pytest.mark.parametrize("length, passes", [(0.49e-6, False), (0.50e-6, True), (0.51e-6, True)])
def test_length_minimum(length, passes):
    resistance = 70.0 + 257e6 * length
    print(f"{resistance:.2f} ohm for {length * 1e6:.2f} um")
    if passes:
        assert study.length_for(resistance, 70.0, 257e6) == pytest.approx(length, abs=1e-12)
    else:
        with pytest.raises(StudyError, match="minimum"):
            study.length_for(resistance, 70.0, 257e6)


@pytest.mark.parametrize("reached, passes", [(1.899, False), (1.901, True), (2.099, True), (2.101, False)])
def test_loop_gain_tolerance(reached, passes):
    print(f"target 2, reached {reached}")
    if passes:
        assert study.check_loop_gain(2.0, reached) == reached
    else:
        with pytest.raises(StudyError, match="misses"):
            study.check_loop_gain(2.0, reached)


# Harmonics

@pytest.mark.parametrize("hd2_db, hd3_db", [(-90.0, -60.0), (-60.0, -90.0)])
def test_tone_figures(hd2_db, hd3_db):
    found = study.tone_figures(pair_transient(0.2, 10 ** (hd2_db / 20), 10 ** (hd3_db / 20)))
    print(found)
    assert found["swing_x"] == pytest.approx(0.2, rel=1e-4)
    assert found["fundamental_a"] == pytest.approx(2 * 0.2 * DRAIN, rel=1e-4)
    assert found["hd2_dbc"] == pytest.approx(hd2_db, abs=0.05)
    assert found["hd3_dbc"] == pytest.approx(hd3_db, abs=0.05)


def test_tone_figures_without_time_fail():
    vectors = pair_transient(0.2, 1e-4, 1e-3)
    del vectors["time"]
    with pytest.raises(StudyError, match="time"):
        study.tone_figures(vectors)


def test_tone_figures_part_period_fails():
    vectors = pair_transient(0.2, 1e-4, 1e-3)
    keep = len(vectors["time"]) - 300
    with pytest.raises(StudyError, match="integer number of periods"):
        study.tone_figures({name: values[:keep] for name, values in vectors.items()})


def test_amplitude_by_hand():
    # 2 x ID / gm = 2 * 0.2 * 15 uA / 0.287 mS = 20.91 mV, and (1 + T) times that behind T
    assert study.amplitude_for(0.2, DRAIN, GM) == pytest.approx(20.906e-3, rel=1e-4)
    assert study.amplitude_for(0.2, DRAIN, GM / 6) == pytest.approx(6 * 20.906e-3, rel=1e-4)


def test_model_by_hand():
    # Vov = 2 ID / gm = 104.5 mV; at T = 1: b1 = gm / 2, b3 = a3 / 16 with a3 = -ID / (4 Vov^3),
    # and HD3 = x^2 / 64 = 6.25e-4, or -64.08 dBc
    found = study.model_figures(GM, DRAIN, 0.2, 1.0)
    overdrive = 2 * DRAIN / GM
    print(found)
    assert found["model_b1_a_per_v"] == pytest.approx(GM / 2, rel=1e-12)
    assert found["model_b2_a_per_v2"] == 0.0
    assert found["model_b3_a_per_v3"] == pytest.approx(-DRAIN / (4 * overdrive**3) / 16, rel=1e-12)
    assert found["model_b1_over_a1"] == 0.5
    assert found["model_hd3_dbc"] == pytest.approx(-64.082, abs=0.001)
    assert found["model_hd2_ratio"] == 0.0


def test_hd3_ratio_by_hand():
    # -60 dBc at x = 0.2 against -54 dBc at x = 0.1: -6 dB, less 12.04 dB for the fourfold x^2
    assert study.hd3_ratio_db(-60.0, 0.2, -54.0, 0.1) == pytest.approx(-18.041, abs=0.001)
    assert study.hd3_ratio_db(-60.0, 0.1, -54.0, 0.2) == pytest.approx(6.041, abs=0.001)
    with pytest.raises(StudyError, match="swing"):
        study.hd3_ratio_db(-60.0, 0.0, -54.0, 0.2)


@pytest.mark.parametrize("gains", [(2.0, 5.0, 3.0), (5.0, 3.0, 2.0), (2.0, 3.0, 5.0)])
def test_largest(gains):
    points = [{"loop_gain": gain, "name": f"T{gain:g}"} for gain in gains]
    print(gains)
    assert study.largest(points)["name"] == "T5"


def test_largest_of_none_fails():
    with pytest.raises(StudyError, match="no degenerated point"):
        study.largest([])


@pytest.mark.parametrize("rppd, ideal, shows", [
    (-15.0, -15.49, False), (-15.0, -15.51, True), (-15.49, -15.0, False), (-15.51, -15.0, True),
])
def test_nonlinearity_limit(rppd, ideal, shows):
    print(f"rppd {rppd} dB, ideal {ideal} dB")
    assert study.nonlinearity_shows(rppd, ideal) is shows


# Figure

def test_plot(tmp_path):
    points = []
    for gain in (0.0, 1.0, 3.0):
        points.append({"loop_gain": gain, "hd3_dbc": -53.3 - 20 * math.log10(1 + gain),
                       "model_hd3_dbc": -58.1 - 20 * math.log10(1 + gain), "b1_over_a1": 1 / (1 + gain),
                       "hd3_ratio_db": -20 * math.log10(1 + gain)})
    results = {"points": points, "slope_factor": 1.23, "target_swing_x": 0.2, "gm_a_per_v": GM,
               "drain_current_a": DRAIN,
               "ideal_resistor": {"loop_gain": 3.0, "hd3_dbc": -65.3, "hd3_ratio_db": -12.04}}
    path = tmp_path / "degeneration.png"
    study.plot(results, path, "make study, commit 0000000")
    print(f"plot: {path.stat().st_size} bytes")
    assert path.stat().st_size > 10000


# One run on the schematic

def test_body_effect_sets_the_loop_gain(tmp_path, monkeypatch):
    # the schematic pair joined, behind an ideal 5 kohm and as a follower, all on one step of Vid
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "pair_abba.spice", cells / "pair_abba.spice")
    monkeypatch.setattr(runner, "EXTRACTED", cells)
    resistance = 5000.0
    body = (study.drive_lines() + study.pair_lines(None, "j") + study.pair_lines(("ideal", resistance), "r")
            + study.follower_lines())
    saves = study.pair_saves("j") + study.pair_saves("r") + ["v(sf)"]
    deck = study.deck("schematic pair_abba, joined, degenerated and follower", body, study.dc_analysis(), saves)
    raw = runner.run_all({"body": deck}, tmp_path / "run", workers=1)["body"]
    vectors = runner.read_sweep(raw)

    joined = study.pair_step(vectors, "j")
    degenerated = study.pair_step(vectors, "r")
    factor = study.slope_factor(vectors)
    gm = joined["transconductance_a_per_v"]
    ratio = degenerated["transconductance_a_per_v"] / gm
    loop_gain = factor * gm * degenerated["xr1_incremental_ohm"]
    print(f"gm {gm * 1e3:.4f} mS, gms / gm {factor:.4f}, T {loop_gain:.4f}, b1/a1 {ratio:.5f}, "
          f"1/(1+T) {1 / (1 + loop_gain):.5f}, 1/(1+gm RS) {1 / (1 + gm * resistance):.5f}")
    assert 0.2e-3 < gm < 0.4e-3
    assert ratio == pytest.approx(1 / (1 + loop_gain), rel=2e-3)
    assert ratio < 0.95 / (1 + gm * resistance)
