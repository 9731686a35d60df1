"""Readings of the pair study on synthetic data"""

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from transient_case import simulator_grid, write_raw

from drape import sansen
from drape.runner import StudyError
from drape.study import pair

DRAIN = 15e-6
GM = 285e-6


def dc_vectors(gm=GM, current=DRAIN, offset=0.0):
    """Drain currents of a pair at -1, 0 and +1 mV with an input offset, linear about zero."""
    drive = np.array([-1e-3, 0.0, 1e-3]) - offset
    return {"i(vd1)": current + gm * drive / 2, "i(vd2)": current - gm * drive / 2}


# operating point and drive

def test_operating_point_by_hand():
    # gm of the differential current over the differential input, ID of one device
    point = pair.operating_point(dc_vectors(offset=8e-6))
    print(point)
    assert point["gm_s"] == pytest.approx(GM, rel=1e-9)
    assert point["drain_current_a"] == pytest.approx(DRAIN, rel=1e-9)
    assert point["input_offset_v"] == pytest.approx(8e-6, rel=1e-6)

    # x = 0.2 at gm/ID = 19 /V: V = 2 * 0.2 / 19 = 21.05 mV
    amplitude = pair.drive_amplitude(0.2, 19 * DRAIN, DRAIN)
    print(f"drive for x = 0.2: {amplitude * 1e3:.3f} mV")
    assert amplitude == pytest.approx(0.4 / 19, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("i(vd2)"), r"no vector i\(vd2\)"),
    (lambda v: v.update({"i(vd1)": v["i(vd1)"][:2]}), "not 3 each"),
    (lambda v: v["i(vd1)"].__setitem__(1, math.nan), "not finite"),
    (lambda v: v.update({"i(vd1)": v["i(vd2)"], "i(vd2)": v["i(vd1)"]}), "must both be positive"),
])
def test_operating_point_garbled(change, message):
    vectors = dc_vectors()
    change(vectors)
    print(f"DC vectors: {sorted(vectors)}")
    with pytest.raises(StudyError, match=message):
        pair.operating_point(vectors)


def test_drive_amplitude_refuses_zero():
    with pytest.raises(StudyError, match="must be positive"):
        pair.drive_amplitude(0.0, GM, DRAIN)


def test_model_by_hand():
    # gm/ID = 19 /V gives Vov = 105.3 mV; the square-law pair has IIP3 = sqrt(32/3) Vov
    # and a 1 dB point of sqrt(32/3 (1 - 10^-0.05)) Vov = 1.077 Vov
    theory = pair.model(19 * DRAIN, DRAIN)
    print(theory)
    overdrive = 2 / 19
    assert theory["overdrive_v"] == pytest.approx(overdrive, rel=1e-12)
    assert theory["a1_a_per_v"] == pytest.approx(19 * DRAIN, rel=1e-12)
    assert theory["iip3_v"] == pytest.approx(3.266 * overdrive, rel=1e-3)
    assert theory["input_1db_v"] == pytest.approx(1.077 * overdrive, rel=1e-3)


# decks

@pytest.mark.parametrize("kind, highest, record", [
    ("single", pair.HD_FREQUENCY, pair.HD_FREQUENCY),
    ("two_tone", max(pair.TONES) * pair.BASE_FREQUENCY, pair.BASE_FREQUENCY),
])
def test_deck_timing(tmp_path, monkeypatch, kind, highest, record):
    # the decks include the extracted netlist, which a clean clone has not made, so point them at the schematic
    from drape import runner
    shutil.copy(Path(__file__).resolve().parents[1] / "cells" / "pair_abba.spice", tmp_path / "pair_abba.spice")
    monkeypatch.setattr(runner, "EXTRACTED", tmp_path)
    deck = pair.single_deck(0.02) if kind == "single" else pair.two_tone_deck(0.02)
    # a max step of a thousandth of the highest tone's period, and whole periods after settling
    step, stop, start, largest = (float(word) for word in re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", deck,
                                                                     re.M).groups())
    print(f"tran step {step:g} s to {stop:g} s, max step {largest:g} s")
    assert largest * highest <= 1 / 1000 * (1 + 1e-9)
    cycles = (stop - 1 / record) * record
    print(f"{cycles:.9f} periods of {record:g} Hz after one period to settle")
    assert cycles == pytest.approx(round(cycles), abs=1e-9) and cycles >= 1
    assert deck.rstrip().endswith(".end")
    assert ".save i(vd1) i(vd2)" in deck


def test_single_tone_period_count_is_prime():
    cycles = pair.RECORD_CYCLES
    assert cycles > 1 and all(cycles % factor for factor in range(2, cycles))


# one run

def pair_currents(time, frequency, swing, hd2, hd3):
    """Drain currents whose one-device fundamental is swing * DRAIN, with the given harmonics."""
    angle = 2 * math.pi * frequency * time
    difference = 2 * swing * DRAIN * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))
    return DRAIN + difference / 2, DRAIN - difference / 2


@pytest.mark.parametrize("hd2_db, hd3_db", [(-90.0, -55.0), (-55.0, -90.0)])
def test_single_tone_by_hand(hd2_db, hd3_db):
    # x is one device's fundamental over its DC current, so 2 x ID is the differential fundamental
    time = simulator_grid(pair.HD_FREQUENCY, 1 + pair.RECORD_CYCLES, 1000)
    first, second = pair_currents(time, pair.HD_FREQUENCY, 0.2, 10 ** (hd2_db / 20), 10 ** (hd3_db / 20))
    figures = pair.single_tone(time, first, second)
    print(figures)
    assert figures["x"] == pytest.approx(0.2, rel=1e-4)
    assert figures["fundamental_a"] == pytest.approx(0.4 * DRAIN, rel=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(hd2_db, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(hd3_db, abs=0.05)
    assert figures["off_harmonic_dbc"] < -100


def test_two_tone_by_hand():
    # y = u - c u^3 with two tones of A: each tone A (1 - 9/4 c A^2), IM3 3/4 c A^3
    base, (low, high) = pair.BASE_FREQUENCY, pair.TONES
    time = simulator_grid(base, 2, 1000 * high)
    amplitude, cubic = 1.0, 0.01
    drive = sum(amplitude * np.sin(2 * math.pi * tone * base * time) for tone in (low, high))
    output = (drive - cubic * drive ** 3) * 0.1 * DRAIN
    figures = pair.two_tone(time, DRAIN + output / 2, DRAIN - output / 2)
    print(figures)
    tone = 0.1 * DRAIN * (1 - 2.25 * cubic)
    assert figures["tone_a"] == pytest.approx(tone, rel=1e-4)
    assert figures["x"] == pytest.approx(tone / 2 / DRAIN, rel=1e-4)
    assert figures["im3_a"] == pytest.approx(0.75 * cubic * 0.1 * DRAIN, rel=1e-3)


def test_drain_currents_garbled(tmp_path):
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(StudyError, match="is empty"):
        pair.drain_currents(tmp_path / "empty.raw")

    time = simulator_grid(pair.HD_FREQUENCY, 6, 20)
    write_raw(tmp_path / "one.raw", time, {"i(vd1)": np.full_like(time, DRAIN)})
    with pytest.raises(StudyError, match=r"no vector i\(vd2\)"):
        pair.drain_currents(tmp_path / "one.raw")


def test_single_tone_short_record():
    # five and a half periods after settling are not a whole record
    time = simulator_grid(pair.HD_FREQUENCY, 6, 200)[:-100]
    first, second = pair_currents(time, pair.HD_FREQUENCY, 0.2, 1e-4, 1e-3)
    with pytest.raises(StudyError, match="not an integer number of periods"):
        pair.single_tone(time, first, second)


# weak region and intercept

def test_weak_region_limit():
    # 0.1 is in, 0.1001 is out
    assert pair.weak_region([0.05, 0.1, 0.1001, 0.2]) == [0, 1]
    assert pair.weak_region([0.2, 0.1001, 0.1, 0.05]) == [2, 3]
    with pytest.raises(StudyError, match="1 runs at x <= 0.1"):
        pair.weak_region([0.05, 0.1001, 0.2])


def test_intercept_by_hand():
    # a3 = -a1/3 puts the intercept at sqrt(4/3 * 3) = 2 V
    a1 = 1e-3
    a3 = -a1 / 3
    amplitudes = np.array([0.01, 0.014, 0.02])
    fit = pair.intercept(amplitudes, a1 * amplitudes, 0.75 * abs(a3) * amplitudes ** 3)
    print(fit)
    assert fit["iip3_v"] == pytest.approx(2.0, rel=1e-9)
    assert fit["iip3_v"] == pytest.approx(sansen.iip3(a1, a3), rel=1e-9)
    assert fit["tone_slope"] == pytest.approx(1.0, abs=1e-9)
    assert fit["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert fit["tone_offset_db"] == pytest.approx(-60.0, abs=1e-9)


def test_intercept_of_cubic():
    # the tones of a cubic compress by 9/4 |a3/a1| V^2, so the weak-region fit lands within 1 %
    a1, a3 = 2 * DRAIN / 0.1, -DRAIN / (4 * 0.1 ** 3)
    amplitudes = np.array([0.01, 0.014, 0.02])
    fit = pair.intercept(amplitudes, a1 * amplitudes + 2.25 * a3 * amplitudes ** 3,
                         0.75 * abs(a3) * amplitudes ** 3)
    print(f"fit {fit['iip3_v']:.5f} V, series {sansen.iip3(a1, a3):.5f} V")
    assert fit["iip3_v"] == pytest.approx(sansen.iip3(a1, a3), rel=0.01)


@pytest.mark.parametrize("amplitudes, tones, products, message", [
    ([0.01, 0.02], [1e-5, 2e-5], [1e-9], "differ"),
    ([0.01, 0.02], [1e-5, math.nan], [1e-9, 8e-9], "positive finite"),
    ([0.01, 0.02], [1e-5, 2e-5], [0.0, 8e-9], "positive finite"),
    ([0.01, 0.01], [1e-5, 1e-5], [1e-9, 1e-9], "2 or more distinct"),
    ("garbled", [1e-5], [1e-9], "positive finite"),
])
def test_intercept_garbled(amplitudes, tones, products, message):
    with pytest.raises(StudyError, match=message):
        pair.intercept(amplitudes, tones, products)


# compression

def fundamentals_at(drops_db, amplitudes, gain=1.0):
    return gain * np.asarray(amplitudes) * 10 ** (np.asarray(drops_db) / 20)


def test_compression_by_hand():
    # -0.5 dB at -20 dBV and -1.5 dB at -14 dBV: -1 dB midway, at -17 dBV
    amplitudes = 10 ** (np.array([-26.0, -20.0, -14.0]) / 20)
    found = pair.compression(amplitudes, fundamentals_at([-0.1, -0.5, -1.5], amplitudes, 2e-4), 2e-4)
    print(found)
    assert found["input_dbv"] == pytest.approx(-17.0, abs=1e-9)
    assert found["drops_db"] == pytest.approx([-0.1, -0.5, -1.5], abs=1e-9)


def test_compression_of_cubic():
    # a1 V (1 - 3/4 |a3/a1| V^2) in 1 dB steps falls 1 dB within 0.5 % of the series figure
    a1, a3 = 2 * DRAIN / 0.1, -DRAIN / (4 * 0.1 ** 3)
    amplitudes = 0.04 * 10 ** (np.arange(12) / 20)
    fundamentals = a1 * amplitudes + 0.75 * a3 * amplitudes ** 3
    found = pair.compression(amplitudes, fundamentals, a1)
    print(f"sweep {found['input_v']:.5f} V, series {sansen.compression_1db(a1, a3):.5f} V")
    assert found["input_v"] == pytest.approx(sansen.compression_1db(a1, a3), rel=0.005)
    assert found["input_v"] == pytest.approx(1.077 * 0.1, rel=0.005)


@pytest.mark.parametrize("last, reached", [(-0.99, False), (-1.01, True)])
def test_compression_end_of_sweep(last, reached):
    amplitudes = [0.05, 0.1, 0.2]
    fundamentals = fundamentals_at([-0.2, -0.6, last], amplitudes)
    if not reached:
        with pytest.raises(StudyError, match="never falls 1 dB"):
            pair.compression(amplitudes, fundamentals, 1.0)
        return
    found = pair.compression(amplitudes, fundamentals, 1.0)
    print(found)
    assert found["input_v"] == pytest.approx(0.2 * 10 ** (-0.01 / 0.41 * 6.0206 / 20), rel=1e-6)


@pytest.mark.parametrize("first, bracketed", [(-1.01, False), (-0.99, True)])
def test_compression_start_of_sweep(first, bracketed):
    amplitudes = [0.05, 0.1, 0.2]
    fundamentals = fundamentals_at([first, -1.5, -3.0], amplitudes)
    if not bracketed:
        with pytest.raises(StudyError, match="not bracketed"):
            pair.compression(amplitudes, fundamentals, 1.0)
        return
    found = pair.compression(amplitudes, fundamentals, 1.0)
    print(found)
    assert found["input_v"] == pytest.approx(0.05 * 10 ** (0.01 / 0.51 * 6.0206 / 20), rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_takes_first_crossing(reverse):
    # the drop crosses -1 dB near 0.1 V, recovers, and crosses again near 0.4 V; the lower one counts
    amplitudes = np.array([0.05, 0.1, 0.2, 0.4, 0.8])
    drops = np.array([-0.5, -1.5, -0.5, -0.9, -2.0])
    if reverse:
        amplitudes, drops = amplitudes[::-1], drops[::-1]
    found = pair.compression(amplitudes, fundamentals_at(drops, amplitudes), 1.0)
    print(f"reverse {reverse}: {found['input_v']:.5f} V")
    assert found["input_v"] == pytest.approx(0.05 * 2 ** 0.5, rel=1e-9)
    assert found["drops_db"] == pytest.approx(list(drops), abs=1e-9)


@pytest.mark.parametrize("amplitudes, fundamentals, gain, message", [
    ([0.05, 0.1], [0.05, math.nan], 1.0, "positive finite"),
    ([0.05, 0.1], [0.05], 1.0, "equal in number"),
    ([0.05], [0.05], 1.0, "2 or more"),
    ([0.05, 0.05], [0.05, 0.04], 1.0, "repeats"),
    ([0.05, 0.1], [0.05, 0.08], 0.0, "not a positive number"),
    ([0.05, 0.1], [0.05, 0.08], math.nan, "not a positive number"),
])
def test_compression_garbled(amplitudes, fundamentals, gain, message):
    with pytest.raises(StudyError, match=message):
        pair.compression(amplitudes, fundamentals, gain)


# figure

def synthetic_results():
    """Results of a square-law pair with a 5 dB HD3 excess, shaped as run() returns them."""
    theory = pair.model(19 * DRAIN, DRAIN)
    swings = np.array(pair.SWINGS)
    amplitudes = 2 * swings * DRAIN / (19 * DRAIN)
    hd3 = 20 * np.log10(swings ** 2 / 32) + 5
    sweep = np.array(pair.SWINGS + pair.COMPRESSION_SWINGS)
    levels = 2 * sweep / 19
    fundamentals = theory["a1_a_per_v"] * levels * (1 - 0.75 * 0.25 / theory["overdrive_v"] ** 2 / 2 * levels ** 2)
    tones = theory["a1_a_per_v"] * amplitudes
    products = 0.75 * abs(theory["a3_a_per_v3"]) * 1.8 * amplitudes ** 3
    fit = pair.intercept(amplitudes[:3], tones[:3], products[:3])
    found = pair.compression(levels, fundamentals, theory["a1_a_per_v"])
    return {
        "process": "tt", "temperature_c": 27, "tail_current_a": 30e-6, "gm_s": 19 * DRAIN, "input_offset_v": 8e-6,
        "gm_over_id_per_v": 19.0, "overdrive_v": theory["overdrive_v"], "model_a3_a_per_v3": theory["a3_a_per_v3"],
        "harmonics": {"x": list(swings), "hd2_dbc": list(hd3 - 50), "hd3_dbc": list(hd3),
                      "hd2_offset_dbc": list(hd3 - 55),
                      "im3_x": list(swings), "im3_dbc": list(hd3 + 9.5)},
        "intercept": {"amplitude_v": list(amplitudes), "tone_a": list(tones), "im3_a": list(products),
                      "weak_limit_x": 0.1, **fit, "model_iip3_v": theory["iip3_v"],
                      "model_iip3_dbv": 20 * math.log10(theory["iip3_v"])},
        "compression": {"amplitude_v": list(levels), "fundamental_a": list(fundamentals),
                        "input_1db_v": found["input_v"], "input_1db_dbv": found["input_dbv"],
                        "model_input_1db_v": theory["input_1db_v"],
                        "model_input_1db_dbv": 20 * math.log10(theory["input_1db_v"])},
    }


def test_plot_writes_png(tmp_path):
    results = synthetic_results()
    json.dumps(results)
    path = tmp_path / "study_pair.png"
    pair.plot(results, path, "make study, commit 0000000")
    print(f"figure: {path.stat().st_size} bytes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# whole study on a tanh pair

def tanh_pair_raw(deck, path, gm_over_id=19.0):
    """Write the drain currents a tanh pair of gm/ID = 19 /V gives for a deck's sources."""
    sources = re.findall(r"^V\S+ \S+ \S+ dc 0 sin\(0 (\S+) (\S+)\)$", deck, re.M)
    step, stop = (float(word) for word in re.search(r"^\.tran \S+ (\S+) 0 (\S+)$", deck, re.M).groups()[::-1])
    time = np.linspace(0, stop, round(stop / step / 5) + 1)
    drive = sum(float(amplitude) * np.sin(2 * math.pi * float(frequency) * time) for amplitude, frequency in sources)
    difference = 2 * DRAIN * np.tanh(gm_over_id * drive / 2)
    write_raw(path, time, {"i(vd1)": DRAIN + difference / 2, "i(vd2)": DRAIN - difference / 2})
    return path


def test_run_on_tanh_pair(tmp_path, monkeypatch):
    # a pair of exponential devices: HD3 = x^2/12, IIP3 = 4 ID/gm, 1 dB at 0.713 * 2 ID/gm
    def run_all(decks, folder, workers=None):
        print(f"fake run: {len(decks)} decks")
        return {name: (tmp_path / "dc.raw" if ".dc " in deck else tanh_pair_raw(deck, tmp_path / f"{name}.raw"))
                for name, deck in decks.items()}

    monkeypatch.setattr(pair.runner, "run_all", run_all)
    monkeypatch.setattr(pair.runner, "read_sweep", lambda raw: dc_vectors(gm=19 * DRAIN, offset=-5e-6))
    monkeypatch.setattr(pair.runner, "header", lambda title, **kit: f"* {title}")
    results = pair.run(tmp_path, workers=2)
    json.dumps(results)

    harmonics, two, squeeze = results["harmonics"], results["intercept"], results["compression"]
    print(f"divisors {harmonics['hd3_divisor']}, IIP3 {two['iip3_v']:.5f} V, 1 dB {squeeze['input_1db_v']:.5f} V")
    assert results["overdrive_v"] == pytest.approx(2 / 19, rel=1e-9)
    assert results["input_offset_v"] == pytest.approx(-5e-6, rel=1e-6)
    assert harmonics["x"][0] == pytest.approx(0.05, rel=2e-3)
    assert harmonics["hd3_divisor"][0] == pytest.approx(12.0, rel=0.01)
    assert harmonics["hd3_departure_db"][0] == pytest.approx(20 * math.log10(32 / 12), abs=0.1)
    assert harmonics["im3_over_hd3_db"][0] == pytest.approx(20 * math.log10(3), abs=0.05)
    assert two["iip3_v"] == pytest.approx(4 / 19, rel=0.01)
    assert two["model_iip3_v"] == pytest.approx(math.sqrt(32 / 3) * 2 / 19, rel=1e-9)
    assert squeeze["input_1db_v"] == pytest.approx(0.7127 * 2 / 19, rel=0.005)
    assert results["runs"] == 1 + len(pair.SWINGS) * 2 + len(pair.COMPRESSION_SWINGS)

    pair.plot(results, tmp_path / "study_pair.png", "make study, commit 0000000")
    assert (tmp_path / "study_pair.png").stat().st_size > 0
