"""Readings of the mismatch probe on synthetic pairs"""

import json
import math

import numpy as np
import pytest

from drape import sansen
from drape.runner import StudyError
from drape.study import probe

FREQUENCY = 1e3
DRAIN = 15e-6


def drive(function, amplitude, offset, phase=0.0, periods=3):
    """A transfer driven by a sine about its balance point `offset`, on a grid that holds the record's points."""
    time = np.linspace(0, periods / FREQUENCY, periods * 256 + 1)
    angle = 2 * math.pi * FREQUENCY * time + phase
    return time, function(amplitude * np.sin(angle) - offset)


def harmonics(time, signal, orders=(2, 3, 5)):
    found = probe.signed_harmonics(time, signal, FREQUENCY, 1 / FREQUENCY, orders)
    print(f"harmonics: {', '.join(f'{key}: {value:.6g}' for key, value in found.items())}")
    return found


def sweep(offset, gm=3e-4, start=-20e-3, stop=20e-3, step=0.1e-3):
    """Drain currents of a linear pair balanced at `offset`, as read_sweep names them."""
    axis = np.round(np.arange(round((stop - start) / step) + 1) * step + start, 12)
    difference = gm * (axis - offset)
    return {"v(v-sweep)": axis, "i(vd1)": DRAIN + difference / 2, "i(vd2)": DRAIN - difference / 2}


# signed harmonics

@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_cubic_by_hand(offset):
    # y = 2 u - 0.5 u^3 with u = 0.2 sin - Vos: the cos 2 term is -(3/2) a3 V^2 Vos, sin 3 is -a3 V^3 / 4,
    # and the fundamental a1 V + 3/4 a3 V^3 + 3 a3 V Vos^2 = 0.3969952
    time, signal = drive(lambda u: 2 * u - 0.5 * u**3, 0.2, offset)
    found = harmonics(time, signal)
    fundamental = 0.4 - 0.003 - 1.5 * 0.2 * offset**2
    assert found["fundamental"] == pytest.approx(fundamental, rel=1e-9)
    assert found[2] == pytest.approx(0.75 * 0.04 * offset / fundamental, rel=1e-6)
    assert found[3] == pytest.approx(-0.001 / fundamental, rel=1e-6)
    assert abs(found["2q"]) < 1e-12

    # a pure cubic gives HD2 = 6 |HD3| Vos / V exactly: 3.0227e-4 at +4 mV
    assert found[2] == pytest.approx(math.copysign(3.02271e-4, offset), rel=1e-5)
    assert probe.offset_slope(found[3], 0.2) * offset == pytest.approx(found[2], rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 2.0])
def test_sign_follows_offset_not_drive_phase(phase):
    time, signal = drive(np.tanh, 0.3, 1e-4, phase)
    found = harmonics(time, signal)
    assert found[2] == pytest.approx(1.4457e-5, rel=1e-4)
    assert found[3] < 0
    time, signal = drive(np.tanh, 0.3, -1e-4, phase)
    assert harmonics(time, signal)[2] == pytest.approx(-1.4457e-5, rel=1e-4)


def test_fifth_order_term():
    # tanh at V = 0.3: 6 HD3 alone is 1.5% high, and the HD5 term brings it within 0.05%
    time, signal = drive(np.tanh, 0.3, 1e-4)
    found = harmonics(time, signal)
    first = probe.offset_slope(found[3], 0.3) * 1e-4 / found[2]
    refined = probe.offset_slope(found[3], 0.3, found[5]) * 1e-4 / found[2]
    print(f"prediction over measured: 6 HD3 {first:.5f}, with 10 HD5 {refined:.5f}")
    assert first == pytest.approx(1.0148, abs=5e-4)
    assert refined == pytest.approx(1.0, abs=5e-4)


def test_agrees_with_sansen():
    # the square-law pair at x = 0.2 with Vos = V / 10: HD2 = 6 x^2/32 / 10
    amplitude = 0.02
    hd3 = -sansen.mos_pair_hd3(0.2)
    slope = probe.offset_slope(hd3, amplitude)
    assert slope * amplitude / 10 == pytest.approx(sansen.mos_pair_hd2(0.2, 0.1), rel=1e-12)
    assert slope * amplitude / 10 == pytest.approx(7.5e-4, rel=1e-12)
    assert sansen.offset_ratio() == 6 * sansen.Vos / sansen.V


def test_harmonics_refuse_bad_records():
    time, signal = drive(np.tanh, 0.3, 1e-4)
    with pytest.raises(StudyError, match="integer number of periods"):
        probe.signed_harmonics(time[:-100], signal[:-100], FREQUENCY, 1 / FREQUENCY)
    with pytest.raises(StudyError, match="below the noise"):
        probe.signed_harmonics(time, np.zeros_like(time), FREQUENCY, 1 / FREQUENCY)
    spoiled = signal.copy()
    spoiled[400] = math.nan
    with pytest.raises(StudyError, match="not finite"):
        probe.signed_harmonics(time, spoiled, FREQUENCY, 1 / FREQUENCY)


def test_transient_figures_need_both_drains():
    time, signal = drive(np.tanh, 0.3, 1e-4)
    with pytest.raises(StudyError, match="no vector i\\(vd2\\)"):
        probe.transient_figures({"time": time, "i(vd1)": signal})


# offset and bias from a sweep

@pytest.mark.parametrize("sign", [1, -1])
def test_balance_point_either_way(sign):
    vectors = sweep(0.73e-3)
    if sign < 0:
        vectors["i(vd1)"], vectors["i(vd2)"] = vectors["i(vd2)"], vectors["i(vd1)"]
    found = probe.balance_point(vectors)
    print(f"balance point with i(vd1) {'rising' if sign > 0 else 'falling'}: {found * 1e3:.6f} mV")
    assert found == pytest.approx(0.73e-3, abs=1e-12)


def test_balance_point_on_a_sweep_point():
    found = probe.balance_point(sweep(0.5e-3))
    print(f"balance point on a sweep point: {found * 1e3:.6f} mV")
    assert found == pytest.approx(0.5e-3, abs=1e-12)


@pytest.mark.parametrize("offset", [19.95e-3, -19.95e-3])
def test_balance_point_inside_sweep(offset):
    found = probe.balance_point(sweep(offset))
    print(f"balance point near the sweep's end: {found * 1e3:.6f} mV")
    assert found == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("offset", [20.05e-3, -20.05e-3])
def test_balance_point_outside_sweep(offset):
    with pytest.raises(StudyError, match="crosses zero 0 times"):
        probe.balance_point(sweep(offset))


def test_balance_point_twice():
    # a difference of v^2 - (5 mV)^2 crosses at -5 mV and at 5 mV
    vectors = sweep(0.0)
    vectors["i(vd1)"] = DRAIN + 0.1 * (vectors["v(v-sweep)"] ** 2 - 25e-6)
    vectors["i(vd2)"] = np.full_like(vectors["i(vd1)"], DRAIN)
    with pytest.raises(StudyError, match="crosses zero 2 times"):
        probe.balance_point(vectors)


@pytest.mark.parametrize("spoil", ["missing", "extra", "nan", "short", "backwards"])
def test_sweep_garbled(spoil):
    vectors = sweep(0.2e-3)
    if spoil == "missing":
        del vectors["i(vd2)"]
    elif spoil == "extra":
        vectors["v(g1)"] = vectors["v(v-sweep)"] / 2
    elif spoil == "nan":
        vectors["i(vd1)"][100] = math.nan
    elif spoil == "short":
        vectors["i(vd1)"] = vectors["i(vd1)"][:-1]
    else:
        vectors["v(v-sweep)"] = vectors["v(v-sweep)"][::-1]
    print(f"sweep spoiled: {spoil}")
    with pytest.raises(StudyError):
        probe.balance_point(vectors)


def test_bias_point_by_hand():
    # 287 uS and 15 uA a device give gm/ID 19.13 and V = 2 x ID / gm = 20.9 mV at x = 0.2
    gm, drain = probe.bias_point(sweep(8e-6, gm=287e-6))
    print(f"bias: gm {gm * 1e6:.3f} uS, ID {drain * 1e6:.4f} uA")
    assert gm == pytest.approx(287e-6, rel=1e-9)
    assert drain == pytest.approx(DRAIN, rel=1e-9)
    assert 2 * probe.SWING * drain / gm == pytest.approx(20.906e-3, rel=1e-4)


def test_bias_point_needs_the_steps():
    with pytest.raises(StudyError, match="no point at -1 mV"):
        probe.bias_point(sweep(0.0, start=-0.9e-3, stop=0.9e-3, step=0.3e-3))


# fit and sigma

def test_fit_by_hand():
    # (1, 1), (2, 3), (3, 2): slope 13/14, residuals 1/14, 16/14, -11/14, scatter sqrt(378/196/2)
    fit = probe.fit_through_zero([1, 2, 3], [1, 3, 2])
    print(f"fit: {fit}")
    assert fit["slope"] == pytest.approx(13 / 14, rel=1e-12)
    assert fit["scatter"] == pytest.approx(math.sqrt(378 / 196 / 2), rel=1e-12)
    assert fit["slope_error"] == pytest.approx(math.sqrt(378 / 196 / 2) / math.sqrt(14), rel=1e-12)
    assert fit["correlation"] == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("slope", [0.62, -0.62])
def test_fit_exact_line(slope):
    offsets = np.array([-1.3e-3, 0.2e-3, 0.9e-3, 1.6e-3])
    fit = probe.fit_through_zero(offsets, slope * offsets)
    assert fit["slope"] == pytest.approx(slope, rel=1e-12)
    assert fit["scatter"] < 1e-15
    assert fit["correlation"] == pytest.approx(math.copysign(1, slope), rel=1e-12)


def test_fit_limits():
    assert probe.fit_through_zero([1e-3, 2e-3, -1e-3], [1, 2, -1])["slope"] == pytest.approx(1000)
    with pytest.raises(StudyError, match="3 samples or more"):
        probe.fit_through_zero([1e-3, 2e-3], [1, 2])
    with pytest.raises(StudyError, match="every offset is zero"):
        probe.fit_through_zero([0, 0, 0], [1, 2, 3])
    with pytest.raises(StudyError, match="not finite"):
        probe.fit_through_zero([1, 2, math.nan], [1, 2, 3])
    with pytest.raises(StudyError, match="equal length"):
        probe.fit_through_zero([1, 2, 3], [1, 2])


def test_offset_slope_refuses():
    for amplitude in (0.0, -0.02, math.nan):
        with pytest.raises(StudyError, match="not a positive number"):
            probe.offset_slope(-2e-3, amplitude)
    with pytest.raises(StudyError, match="not finite"):
        probe.offset_slope(math.nan, 0.02)


def test_sigma():
    assert probe.sample_sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert probe.sample_sigma([1, 2, 4]) == pytest.approx(math.sqrt(7 / 3), rel=1e-12)
    with pytest.raises(StudyError, match="3 samples or more"):
        probe.sample_sigma([1, 2])
    with pytest.raises(StudyError, match="not finite"):
        probe.sample_sigma([1, 2, math.inf])


def test_same_draws_limit():
    # offsets 1, -1, 1, -1 mV have a sigma of 1.1547 mV, so the limit is 0.11547 mV rms
    offsets = np.array([1e-3, -1e-3, 1e-3, -1e-3])
    inside = probe.same_draws(offsets, offsets + 0.115e-3)
    print(f"draws: {inside * 1e3:.4f} mV rms passes")
    assert inside == pytest.approx(0.115e-3, rel=1e-9)
    with pytest.raises(StudyError, match="did not draw the same mismatch"):
        probe.same_draws(offsets, offsets - 0.116e-3)
    with pytest.raises(StudyError, match="did not draw the same mismatch"):
        probe.same_draws(offsets, offsets + np.array([0, 0, 0, math.nan]))
    with pytest.raises(StudyError, match="equal length"):
        probe.same_draws(offsets, offsets[:3])


def test_too_few_samples():
    with pytest.raises(StudyError, match="seeds 1 to 30"):
        probe.run("unused", samples=29)


# decks and figure

def test_decks(monkeypatch):
    monkeypatch.setattr(probe, "header", lambda title, seed=None: f"* {title}\n.option seed={seed}")
    deck = probe.transient_deck(20.9e-3, seed=7)
    print(deck)
    analyses = [line for line in deck.splitlines() if line.split()[:1] in ([".tran"], [".dc"], [".ac"], [".op"])]
    assert analyses == [".tran 1e-07 0.0003 0 1e-07"]
    assert 1e-7 <= 1 / (probe.FREQUENCY * 1000)
    assert "sin(0 0.0209 10000)" in deck
    assert ".save i(vd1) i(vd2)" in deck.splitlines()
    assert deck.endswith(".end")
    deck = probe.sweep_deck(seed=7)
    assert [line for line in deck.splitlines() if line.startswith(".dc")] == [".dc Vid -0.02 0.02 0.0001"]
    assert ".option seed=7" in deck


def test_plot(tmp_path):
    generator = np.random.default_rng(1)
    offsets = generator.normal(0, 0.6e-3, 40)
    rows = [{"seed": seed, "vos_v": float(offset), "hd2_signed_ratio": 0.62 * offset + 4e-6 * generator.normal(),
             "hd3_signed_ratio": -2.17e-3} for seed, offset in enumerate(offsets, 1)]
    results = {
        "seeds": [1, 40], "rows": rows,
        "nominal": {"swing_x": 0.199, "amplitude_v": 20.9e-3, "hd3_dbc": -53.3},
        "fit": {"slope_per_v": 0.621, "scatter_rms_ratio": 4e-6, "scatter_as_offset_v": 6.4e-6},
        "prediction": {"slope_6_hd3_per_v": 0.622},
        "sigma": {"vos_sigma_v": float(np.std(offsets, ddof=1)), "pelgrom_sigma_vt_v": 0.674e-3,
                  "ci_sigma_30_samples_v": 0.551e-3, "vos_over_pelgrom": 0.9, "avt_v_um": 7e-3},
    }
    json.dumps(results)
    path = tmp_path / "probe.png"
    probe.plot(results, path, "make study, commit 0000000")
    print(f"figure: {path.stat().st_size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
