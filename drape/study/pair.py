"""Extracted pair against the weak-distortion model"""

import math
import os
import time as clock
from pathlib import Path

import numpy as np

from drape import runner, sansen, spectrum
from drape.runner import StudyError
from drape.spectrum import SpectrumError

PROCESS = "tt"
TEMPERATURE = 27
VDD = 3.3
TAIL_CURRENT = 30e-6

# single tone: one period settles, then a prime number of periods is recorded
HD_FREQUENCY = 10e3
RECORD_CYCLES = 5

# two tones on a 1 kHz base: one base period settles, one is recorded
BASE_FREQUENCY = 1e3
TONES = spectrum.two_tone_bins()

# relative current swings of the harmonic and two-tone runs
SWINGS = (0.05, 0.07, 0.1, 0.14, 0.2, 0.28, 0.4)

# The compression sweep goes on in 1 dB steps of drive to twice the
# square-law 1 dB point (x near 1), so the crossing falls inside it at any
# inversion level between the exponential and the square law.
COMPRESSION_SWINGS = tuple(round(0.4 * 10 ** (step / 20), 4) for step in range(1, 15))

# the weak region where the slope-1 and slope-3 lines are fitted
WEAK_SWING = 0.1

COMPRESSION_DB = -1.0
DC_STEP = 1e-3
MICROAMP = 1e-6


# decks

def bench(title, source, analysis, options=None):
    """A deck of the pair with its drains held 0.5 V below the supply and an ideal tail."""
    lines = [
        runner.header(title, process=PROCESS, temp=TEMPERATURE, vdd=VDD),
        "",
        "* supply and common mode",
        "Vdd vdd 0 {vdd}",
        "Vcm cm 0 {vdd/2}",
        "",
        "* differential input v(g1) - v(g2) about the common mode",
        *source,
        "E1 g1 cm id 0 0.5",
        "E2 cm g2 id 0 0.5",
        "",
        "* pair with both drains held 0.5 V below the supply",
        "Xdut g1 g2 d1 d2 s 0 pair_abba",
        "Vd1 vdd d1 0.5",
        "Vd2 vdd d2 0.5",
        f"Itail s 0 {TAIL_CURRENT:g}",
        "",
    ]
    if options:
        lines += [options, ""]
    lines += [".save i(vd1) i(vd2)", analysis, ".end"]
    return "\n".join(lines) + "\n"


def dc_deck():
    return bench("pair_abba gm and drain current about zero input", ["Vid id 0 dc 0"],
                 f".dc Vid {-DC_STEP:g} {DC_STEP:g} {DC_STEP:g}")


TRAN_OPTIONS = "* tighten the solver, because products near -100 dBc are read\n" \
               ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"


def single_deck(amplitude):
    period = 1 / HD_FREQUENCY
    step = period / spectrum.POINTS_PER_PERIOD_FOR_100_DBC
    stop = (1 + RECORD_CYCLES) * period
    source = [f"Vid id 0 dc 0 sin(0 {amplitude:.9e} {HD_FREQUENCY:g})"]
    return bench(f"pair_abba single tone of {amplitude * 1e3:.4f} mV at {HD_FREQUENCY:g} Hz", source,
                 f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", options=TRAN_OPTIONS)


def two_tone_deck(amplitude):
    low, high = TONES
    step = 1 / (high * BASE_FREQUENCY * spectrum.POINTS_PER_PERIOD_FOR_100_DBC)
    stop = 2 / BASE_FREQUENCY
    source = [
        f"Vtone1 tone1 0 dc 0 sin(0 {amplitude:.9e} {low * BASE_FREQUENCY:g})",
        f"Vtone2 id tone1 dc 0 sin(0 {amplitude:.9e} {high * BASE_FREQUENCY:g})",
    ]
    return bench(f"pair_abba two tones of {amplitude * 1e3:.4f} mV each at {low} and {high} kHz", source,
                 f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", options=TRAN_OPTIONS)


# operating point

def operating_point(vectors):
    """gm, drain current of one device and input offset from a +-1 mV DC step about zero input."""
    for name in ("i(vd1)", "i(vd2)"):
        if name not in vectors:
            raise StudyError(f"the DC run has no vector {name}")
    first = np.asarray(vectors["i(vd1)"], dtype=float)
    second = np.asarray(vectors["i(vd2)"], dtype=float)
    if first.shape != (3,) or second.shape != (3,):
        raise StudyError(f"the DC run has {first.size} and {second.size} points, not 3 each")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise StudyError("the DC run has a current that is not finite")

    difference = first - second
    gm = (difference[2] - difference[0]) / (2 * DC_STEP)
    current = (first[1] + second[1]) / 2
    if not gm > 0 or not current > 0:
        raise StudyError(f"gm {gm:g} S and drain current {current:g} A must both be positive")
    return {"gm_s": float(gm), "drain_current_a": float(current),
            "input_offset_v": float(-difference[1] / gm)}


def drive_amplitude(swing, gm, current):
    """Peak differential input for relative current swing x, to first order: V = 2 x ID / gm."""
    if not (swing > 0 and gm > 0 and current > 0):
        raise StudyError(f"swing {swing:g}, gm {gm:g} S and current {current:g} A must be positive")
    return 2 * swing * current / gm


# one run

def drain_currents(raw):
    """Time and both drain currents of a transient raw file."""
    try:
        vectors = runner.read_transient(raw)
    except SpectrumError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in ("i(vd1)", "i(vd2)") if name not in vectors]
    if missing:
        raise StudyError(f"{raw} has no vector {', '.join(missing)}")
    return vectors["time"], vectors["i(vd1)"], vectors["i(vd2)"]


def single_tone(time, first, second, frequency=HD_FREQUENCY, settle=1 / HD_FREQUENCY):
    """Swing of one device, differential fundamental, HD2, HD3 and the largest bin off the harmonics."""
    difference = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    try:
        found = spectrum.harmonics_dbc(time, difference, frequency, settle)
        cycles, samples = spectrum.record(time, difference, frequency, settle)
        floor = spectrum.noise_floor(samples, spectrum.amplitudes(samples), cycles)
        cycles, samples = spectrum.record(time, first, frequency, settle)
    except SpectrumError as error:
        raise StudyError(str(error)) from None
    levels = spectrum.amplitudes(samples)
    if not levels[0] > 0:
        raise StudyError(f"the mean drain current is {levels[0]:g} A, not positive")
    return {
        "x": float(levels[cycles] / levels[0]),
        "fundamental_a": found["fundamental"],
        "hd2_dbc": found[2],
        "hd3_dbc": found[3],
        "off_harmonic_dbc": spectrum.dbc(floor, found["fundamental"]),
    }


def two_tone(time, first, second, base_frequency=BASE_FREQUENCY, tones=TONES, settle=1 / BASE_FREQUENCY):
    """Swing of one device per tone, differential tone and IM3 amplitudes of a two-tone run."""
    low, high = tones
    difference = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    try:
        found = spectrum.intermod_dbc(time, difference, base_frequency, low, high, settle)
        points = max(256, 8 * (2 * high + low))
        cycles, samples = spectrum.record(time, first, base_frequency, settle, points)
    except SpectrumError as error:
        raise StudyError(str(error)) from None
    levels = spectrum.amplitudes(samples)
    if not levels[0] > 0:
        raise StudyError(f"the mean drain current is {levels[0]:g} A, not positive")
    tone = (found["tone1"] + found["tone2"]) / 2
    return {
        "x": float((levels[low * cycles] + levels[high * cycles]) / 2 / levels[0]),
        "tone_a": tone,
        "im3_dbc": found["im3_dbc"],
        "im3_a": tone * 10 ** (found["im3_dbc"] / 20),
    }


# slopes and intercept

def positive_vector(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StudyError(f"{name} must be a vector of positive finite numbers, not {values!r}") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise StudyError(f"{name} must be a vector of positive finite numbers, not {values!r}")
    return values


def weak_region(swings, limit=WEAK_SWING):
    """Indices of the runs driven at x <= limit; two at least, so a slope can be read."""
    swings = positive_vector(swings, "swings")
    chosen = [index for index, swing in enumerate(swings) if swing <= limit]
    if len(chosen) < 2:
        raise StudyError(f"{len(chosen)} runs at x <= {limit:g}; the weak-region fit needs 2 or more")
    return chosen


def intercept(amplitudes, tones, products):
    """IIP3 from lines of slope 1 through the tones and slope 3 through IM3, all in dB.

    Returns the intercept as a peak input per tone, each line's offset in dB
    at 1 V, and the slopes of free fits as a check of the weak region.
    """
    amplitudes = positive_vector(amplitudes, "input amplitudes")
    tones = positive_vector(tones, "tone amplitudes")
    products = positive_vector(products, "IM3 amplitudes")
    if not len(amplitudes) == len(tones) == len(products):
        raise StudyError(f"{len(amplitudes)} inputs, {len(tones)} tones and {len(products)} IM3 levels differ")
    if len(np.unique(amplitudes)) < 2:
        raise StudyError("the slope fit needs 2 or more distinct input amplitudes")

    level = 20 * np.log10(amplitudes)
    tone_db = 20 * np.log10(tones)
    product_db = 20 * np.log10(products)
    tone_offset = float(np.mean(tone_db - level))
    product_offset = float(np.mean(product_db - 3 * level))
    crossing = (tone_offset - product_offset) / 2
    return {
        "iip3_v": float(10 ** (crossing / 20)),
        "iip3_dbv": crossing,
        "tone_offset_db": tone_offset,
        "im3_offset_db": product_offset,
        "tone_slope": float(np.polyfit(level, tone_db, 1)[0]),
        "im3_slope": float(np.polyfit(level, product_db, 1)[0]),
    }


def compression(amplitudes, fundamentals, gain, drop_db=COMPRESSION_DB):
    """Input where the fundamental first falls drop_db below gain * V, interpolated in dBV.

    The sweep is taken in order of rising amplitude. A sweep that never
    falls that far, or starts below it, gives an error.
    """
    amplitudes = positive_vector(amplitudes, "input amplitudes")
    fundamentals = positive_vector(fundamentals, "fundamentals")
    if len(amplitudes) != len(fundamentals) or len(amplitudes) < 2:
        raise StudyError(f"{len(amplitudes)} inputs and {len(fundamentals)} fundamentals: "
                         "the sweep needs 2 or more of each, equal in number")
    if not (math.isfinite(gain) and gain > 0):
        raise StudyError(f"small-signal gain {gain!r} is not a positive number")
    order = np.argsort(amplitudes)
    if len(np.unique(amplitudes)) != len(amplitudes):
        raise StudyError("the sweep repeats an input amplitude")
    level = 20 * np.log10(amplitudes[order])
    drop = 20 * np.log10(fundamentals[order] / (gain * amplitudes[order]))

    below = np.nonzero(drop <= drop_db)[0]
    if len(below) == 0:
        raise StudyError(f"the fundamental never falls {-drop_db:g} dB in the sweep: {drop[-1]:.3f} dB "
                         f"at {amplitudes[order][-1]:.4g} V, the largest input; extend the sweep")
    first = below[0]
    if first == 0:
        raise StudyError(f"the fundamental is already {drop[0]:.3f} dB down at the smallest input "
                         f"{amplitudes[order][0]:.4g} V, so the crossing is not bracketed")
    share = (drop_db - drop[first - 1]) / (drop[first] - drop[first - 1])
    crossing = level[first - 1] + share * (level[first] - level[first - 1])
    return {"input_v": float(10 ** (crossing / 20)), "input_dbv": float(crossing),
            "drops_db": [float(value) for value in drop[np.argsort(order)]]}


# model

def model(gm, current):
    """Square-law pair at the measured operating point: Vov = 2 ID / gm."""
    overdrive = 2 * current / gm
    a1, _, a3 = sansen.power_series("mos_pair", current, overdrive)
    return {
        "overdrive_v": overdrive,
        "a1_a_per_v": a1,
        "a3_a_per_v3": a3,
        "iip3_v": sansen.iip3(a1, a3),
        "input_1db_v": sansen.compression_1db(a1, a3),
    }


def db(value):
    return 20 * math.log10(value)


def microamp_db(currents):
    return 20 * np.log10(np.asarray(currents) / MICROAMP)


# study

def run(folder, workers=None):
    """Run the pair at tt over x = 0.05 to 0.4 and on into compression, and compare with the model."""
    folder = Path(folder)
    started = clock.monotonic()

    # measure gm and ID about zero input
    raws = runner.run_all({"dc": dc_deck()}, folder / "dc", workers)
    point = operating_point(runner.read_sweep(raws["dc"]))
    gm, current = point["gm_s"], point["drain_current_a"]
    theory = model(gm, current)
    print(f"pair: gm {gm * 1e6:.2f} uS, ID {current * 1e6:.3f} uA, gm/ID {gm / current:.2f} /V, "
          f"Vov {theory['overdrive_v'] * 1e3:.2f} mV, input offset {point['input_offset_v'] * 1e6:.2f} uV")

    # drive every run at the amplitude its x asks for
    sweep = SWINGS + COMPRESSION_SWINGS
    decks = {f"single_{index:02d}": single_deck(drive_amplitude(swing, gm, current))
             for index, swing in enumerate(sweep)}
    decks.update({f"two_{index:02d}": two_tone_deck(drive_amplitude(swing, gm, current))
                  for index, swing in enumerate(SWINGS)})
    raws = runner.run_all(decks, folder / "tran", workers)
    used = max(1, min(workers or os.cpu_count() or 1, len(decks)))

    # read the single tones
    singles = []
    for index, swing in enumerate(sweep):
        name = f"single_{index:02d}"
        figures = single_tone(*drain_currents(raws[name]))
        figures["amplitude_v"] = drive_amplitude(swing, gm, current)
        singles.append(figures)
        print(f"pair: {name} set x {swing:.4g}: x {figures['x']:.4f}, HD2 {figures['hd2_dbc']:.1f} dBc, "
              f"HD3 {figures['hd3_dbc']:.2f} dBc, off-harmonic {figures['off_harmonic_dbc']:.1f} dBc")

    # read the two tones
    doubles = []
    for index, swing in enumerate(SWINGS):
        name = f"two_{index:02d}"
        figures = two_tone(*drain_currents(raws[name]))
        figures["amplitude_v"] = drive_amplitude(swing, gm, current)
        doubles.append(figures)
        print(f"pair: {name} set x {swing:.4g}: x per tone {figures['x']:.4f}, IM3 {figures['im3_dbc']:.2f} dBc")

    # compare the harmonics with the square-law pair at the measured swing, and HD2 with 6 HD3 Vos/V
    main = singles[:len(SWINGS)]
    hd3_model = [db(sansen.mos_pair_hd3(result["x"])) for result in main]
    im3_model = [db(sansen.im3("mos_pair", result["x"])) for result in doubles]
    offset = abs(point["input_offset_v"])
    harmonics = {
        "set_x": list(SWINGS),
        "amplitude_v": [result["amplitude_v"] for result in main],
        "x": [result["x"] for result in main],
        "hd2_dbc": [result["hd2_dbc"] for result in main],
        "hd3_dbc": [result["hd3_dbc"] for result in main],
        "off_harmonic_dbc": [result["off_harmonic_dbc"] for result in main],
        "hd3_model_dbc": hd3_model,
        "hd3_departure_db": [result["hd3_dbc"] - model_db for result, model_db in zip(main, hd3_model)],
        "hd3_divisor": [result["x"] ** 2 / 10 ** (result["hd3_dbc"] / 20) for result in main],
        "hd2_offset_dbc": [db(6 * 10 ** (result["hd3_dbc"] / 20) * offset / result["amplitude_v"]) for result in main],
        "im3_x": [result["x"] for result in doubles],
        "im3_dbc": [result["im3_dbc"] for result in doubles],
        "im3_model_dbc": im3_model,
        "im3_departure_db": [result["im3_dbc"] - model_db for result, model_db in zip(doubles, im3_model)],
        "im3_over_hd3_db": [double["im3_dbc"] - single["hd3_dbc"] for double, single in zip(doubles, main)],
    }

    # extrapolate IIP3 from the weak region
    weak = weak_region(SWINGS)
    fit = intercept([doubles[index]["amplitude_v"] for index in weak],
                    [doubles[index]["tone_a"] for index in weak],
                    [doubles[index]["im3_a"] for index in weak])
    two = {
        "amplitude_v": [result["amplitude_v"] for result in doubles],
        "tone_a": [result["tone_a"] for result in doubles],
        "im3_a": [result["im3_a"] for result in doubles],
        "weak_limit_x": WEAK_SWING,
        "weak_points": len(weak),
        **fit,
        "model_iip3_v": theory["iip3_v"],
        "model_iip3_dbv": db(theory["iip3_v"]),
        "iip3_over_model_db": fit["iip3_dbv"] - db(theory["iip3_v"]),
        "tone_offset_over_gm_db": fit["tone_offset_db"] - db(gm),
    }
    print(f"pair: IIP3 {fit['iip3_v'] * 1e3:.1f} mV ({fit['iip3_dbv']:.2f} dBV), model "
          f"{theory['iip3_v'] * 1e3:.1f} mV; slopes {fit['tone_slope']:.3f} and {fit['im3_slope']:.3f}")

    # read the 1 dB point against gm V
    amplitudes = [result["amplitude_v"] for result in singles]
    fundamentals = [result["fundamental_a"] for result in singles]
    found = compression(amplitudes, fundamentals, gm)
    swing_at = float(np.interp(found["input_dbv"], 20 * np.log10(amplitudes), [result["x"] for result in singles]))
    squeeze = {
        "set_x": list(sweep),
        "amplitude_v": amplitudes,
        "x": [result["x"] for result in singles],
        "fundamental_a": fundamentals,
        "drop_db": found["drops_db"],
        "input_1db_v": found["input_v"],
        "input_1db_dbv": found["input_dbv"],
        "input_1db_over_overdrive": found["input_v"] / theory["overdrive_v"],
        "x_at_1db": swing_at,
        "model_input_1db_v": theory["input_1db_v"],
        "model_input_1db_dbv": db(theory["input_1db_v"]),
        "input_1db_over_model_db": found["input_dbv"] - db(theory["input_1db_v"]),
        "model_full_switch_v": math.sqrt(2) * theory["overdrive_v"],
    }
    print(f"pair: 1 dB point {found['input_v'] * 1e3:.1f} mV (x {swing_at:.3f}), model "
          f"{theory['input_1db_v'] * 1e3:.1f} mV")

    seconds = clock.monotonic() - started
    print(f"pair: {len(decks) + 1} runs in {seconds:.0f} s")
    return {
        "process": PROCESS,
        "temperature_c": TEMPERATURE,
        "vdd_v": VDD,
        "tail_current_a": TAIL_CURRENT,
        "hd_frequency_hz": HD_FREQUENCY,
        "record_cycles": RECORD_CYCLES,
        "base_frequency_hz": BASE_FREQUENCY,
        "tone_bins": list(TONES),
        **point,
        "gm_over_id_per_v": gm / current,
        "overdrive_v": theory["overdrive_v"],
        "model_a1_a_per_v": theory["a1_a_per_v"],
        "model_a3_a_per_v3": theory["a3_a_per_v3"],
        "harmonics": harmonics,
        "intercept": two,
        "compression": squeeze,
        "runs": len(decks) + 1,
        "workers": used,
        "seconds": seconds,
    }


# figure

def plot(results, path, stamp):
    """HD2, HD3 and IM3 against x beside the model, and the tone and IM3 lines against input."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter

    harmonics, two, squeeze = results["harmonics"], results["intercept"], results["compression"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(13, 5.6))

    # plot the harmonics against the measured swing
    swing = np.array(harmonics["x"])
    line = np.geomspace(0.04, 0.5, 60)
    left.semilogx(swing, harmonics["hd3_dbc"], "o", color="C0", label="HD3")
    left.semilogx(line, 20 * np.log10(line ** 2 / 32), "-", color="C0", label="HD3 model, $x^2/32$")
    left.semilogx(harmonics["im3_x"], harmonics["im3_dbc"], "s", color="C1", label="IM3 (two tones)")
    left.semilogx(line, 20 * np.log10(3 * line ** 2 / 32), "-", color="C1", label="IM3 model, $3x^2/32$")
    left.semilogx(line, 20 * np.log10(line ** 2 / 12), ":", color="0.4",
                  label="HD3 weak-inversion limit, $x^2/12$")
    left.semilogx(swing, harmonics["hd2_dbc"], "^", color="C2", label="HD2")
    microvolts = results["input_offset_v"] * 1e6
    left.semilogx(swing, harmonics["hd2_offset_dbc"], "--", color="C2",
                  label=f"HD2 from the DC offset, $6\\,HD3\\,V_{{os}}/V$, $V_{{os}}$ = {microvolts:.2f} µV")
    left.set_xlim(0.04, 0.5)
    left.set_xticks([0.05, 0.07, 0.1, 0.14, 0.2, 0.28, 0.4])
    left.set_xticklabels(["0.05", "0.07", "0.1", "0.14", "0.2", "0.28", "0.4"])
    left.xaxis.set_minor_formatter(NullFormatter())
    left.set_xlabel("relative current swing x of one device")
    left.set_ylabel("dBc")
    left.set_title(f"(a) harmonics and IM3, gm/ID = {results['gm_over_id_per_v']:.1f} /V")
    left.grid(True, which="both", alpha=0.3)
    left.set_ylim(top=max(max(harmonics["im3_dbc"]), max(harmonics["hd3_dbc"])) + 15)
    left.legend(fontsize=7.5, loc="upper left")

    # plot the tones and IM3 against the input per tone
    level = 20 * np.log10(squeeze["amplitude_v"])
    right.plot(level, microamp_db(squeeze["fundamental_a"]), "o", color="C0", label="fundamental, one tone")
    right.plot(20 * np.log10(two["amplitude_v"]), microamp_db(two["tone_a"]), ".", color="C3", ms=9,
               label="each tone, two tones")
    right.plot(20 * np.log10(two["amplitude_v"]), microamp_db(two["im3_a"]), "s", color="C1", label="IM3")

    # draw the fitted and model lines out past the intercept
    span = np.linspace(min(level[0], 20 * np.log10(two["amplitude_v"][0])) - 2, two["iip3_dbv"] + 4, 50)
    reference = -20 * math.log10(MICROAMP)
    right.plot(span, span + two["tone_offset_db"] + reference, "-", color="C0", lw=0.9, label="slope 1 fit")
    right.plot(span, 3 * span + two["im3_offset_db"] + reference, "-", color="C1", lw=0.9,
               label=f"slope 3 fit, x <= {two['weak_limit_x']:g}")
    right.plot(span, 20 * np.log10(0.75 * abs(results["model_a3_a_per_v3"]) * 10 ** (3 * span / 20)) + reference,
               "--", color="C1", lw=0.9, label="IM3 model, $3/4\\,|a_3|\\,V^3$")

    # mark the intercepts and 1 dB points
    crossing = two["iip3_dbv"] + two["tone_offset_db"] + reference
    right.plot([two["iip3_dbv"]], [crossing], "*", color="k", ms=12,
               label=f"IIP3 {two['iip3_v'] * 1e3:.0f} mV")
    right.axvline(two["model_iip3_dbv"], color="C1", ls="--", lw=0.8,
                  label=f"model IIP3 {two['model_iip3_v'] * 1e3:.0f} mV")
    point_db = squeeze["input_1db_dbv"] + 20 * math.log10(results["gm_s"]) + reference + COMPRESSION_DB
    right.plot([squeeze["input_1db_dbv"]], [point_db], "D", color="C2", ms=8,
               label=f"1 dB point {squeeze['input_1db_v'] * 1e3:.0f} mV")
    right.axvline(squeeze["model_input_1db_dbv"], color="C2", ls=":", lw=1,
                  label=f"model 1 dB point {squeeze['model_input_1db_v'] * 1e3:.0f} mV")
    right.set_xlabel("input amplitude per tone (dBV, peak differential)")
    right.set_ylabel("differential output current (dB re 1 µA, peak)")
    right.set_title(f"(b) intercept and compression, Vov = 2 ID/gm = {results['overdrive_v'] * 1e3:.0f} mV")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7.5, loc="lower right")

    # stamp the run
    figure.text(0.01, 0.005, f"pair_abba extracted, {results['process']}, {results['temperature_c']} C, "
                f"ideal {results['tail_current_a'] * 1e6:g} µA tail; {stamp}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=130)
    plt.close(figure)
