"""Source degeneration of the extracted pair"""

import math
import os
import time
from pathlib import Path

import numpy as np

from drape import runner, sansen, spectrum
from drape.runner import StudyError
from drape.spectrum import SpectrumError

# loop gains aimed at, the first with the sources joined
TARGETS = (0.0, 0.5, 1.0, 2.0, 3.0, 5.0)
LOOP_GAIN_TOLERANCE = 0.05

SWING = 0.2
FREQUENCY = 10e3
SETTLE_PERIODS = 1
RECORD_PERIODS = 5
STEP = 1e-3
TAIL = 30e-6
DRAIN_DROP = 0.5
SOLVER = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"

# rppd of the kit: one width, lengths on a 10 nm grid from the kit's minimum
WIDTH = 1e-6
LENGTH_GRID = 10e-9
MIN_LENGTH = 0.5e-6
CALIBRATION_LENGTHS = (5e-6, 20e-6, 80e-6)
CALIBRATION_BASE = 0.5

# the slope factor gms / gm of an NMOS in its own substrate
SLOPE_FACTOR_RANGE = (1.0, 2.0)

# rppd and ideal resistor HD3 further apart than this means the rppd adds its own
NONLINEARITY_LIMIT_DB = 0.5


# Decks

def drive_lines(amplitude=0.0):
    return [
        "Vdd vdd 0 {vdd}",
        "Vcm cm 0 {vdd/2}",
        f"Vid id 0 dc 0 sin(0 {amplitude:.9g} {FREQUENCY:g})",
        "E1 g1 cm id 0 0.5",
        "E2 cm g2 id 0 0.5",
    ]


def pair_lines(resistor, tag=""):
    """Device A of two pair_abba instances, B held off, sources to the tail through two resistors.

    resistor is None (sources joined), ("rppd", length in m) or ("ideal", ohms).
    """
    lines = [
        f"Xa{tag} g1 0 d1{tag} vdd s1{tag} 0 pair_abba",
        f"Xb{tag} g2 0 d2{tag} vdd s2{tag} 0 pair_abba",
        f"Vd1{tag} vdd d1{tag} {DRAIN_DROP}",
        f"Vd2{tag} vdd d2{tag} {DRAIN_DROP}",
        f"Vr1{tag} s1{tag} r1{tag} 0",
        f"Vr2{tag} s2{tag} r2{tag} 0",
    ]
    for side in ("1", "2"):
        ends = f"r{side}{tag} tail{tag}"
        if resistor is None:
            lines.append(f"Vj{side}{tag} {ends} 0")
        elif resistor[0] == "rppd":
            lines.append(f"XR{side}{tag} {ends} 0 rppd w={WIDTH:.6g} l={resistor[1]:.6g}")
        elif resistor[0] == "ideal":
            lines.append(f"R{side}{tag} {ends} {resistor[1]:.9g}")
        else:
            raise StudyError(f"unknown resistor {resistor!r}")
    lines.append(f"Itail{tag} tail{tag} 0 {TAIL:g}")
    return lines


def pair_saves(tag="", dc=True):
    names = [f"i(vd1{tag})", f"i(vd2{tag})"]
    if dc:
        names += [f"i(vr1{tag})", f"i(vr2{tag})", f"v(s1{tag})", f"v(s2{tag})", f"v(tail{tag})"]
    return names


def follower_lines(tag=""):
    """Device A alone on half the tail current, gate on g1, so its source follows the gate."""
    return [
        f"Xf{tag} g1 0 df{tag} vdd sf{tag} 0 pair_abba",
        f"Vdf{tag} vdd df{tag} {DRAIN_DROP}",
        f"If{tag} sf{tag} 0 {TAIL / 2:g}",
    ]


def calibration_lines():
    lines = [f"Vbase base 0 {CALIBRATION_BASE:g}"]
    for index, length in enumerate(CALIBRATION_LENGTHS):
        lines += [f"Ic{index} 0 c{index} {TAIL / 2:g}",
                  f"XC{index} c{index} base 0 rppd w={WIDTH:.6g} l={length:.6g}"]
    return lines


def dc_analysis():
    return f".dc Vid {-STEP:g} {STEP:g} {STEP:g}"


def tran_analysis():
    period = 1 / FREQUENCY
    step = period / spectrum.POINTS_PER_PERIOD_FOR_100_DBC
    return f".tran {step:.6g} {(SETTLE_PERIODS + RECORD_PERIODS) * period:.6g} 0 {step:.6g}"


def deck(title, body, analysis, saves):
    return "\n".join([runner.header(title), *body, SOLVER, analysis, ".save " + " ".join(saves), ".end"]) + "\n"


def pair_dc_deck(title, resistor):
    return deck(title, drive_lines() + pair_lines(resistor), dc_analysis(), pair_saves())


def pair_tran_deck(title, resistor, amplitude):
    return deck(title, drive_lines(amplitude) + pair_lines(resistor), tran_analysis(), pair_saves(dc=False))


def follower_deck():
    return deck("pair_abba device A as a source follower", drive_lines() + follower_lines(), dc_analysis(),
                ["v(sf)"])


def calibration_deck():
    saves = [f"v(c{index})" for index in range(len(CALIBRATION_LENGTHS))]
    return deck("rppd resistance against length", calibration_lines(),
                f".dc Vbase {CALIBRATION_BASE:g} {CALIBRATION_BASE:g} 0.1", saves)


# DC figures

def vector(vectors, name):
    if name not in vectors:
        raise StudyError(f"the run has no vector {name}")
    values = np.asarray(vectors[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise StudyError(f"vector {name} has a value that is not finite")
    return values


def check_step(sweep):
    """The three points -STEP, 0, +STEP of a DC step, or a StudyError."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.shape != (3,) or not np.allclose(sweep, (-STEP, 0, STEP), rtol=0, atol=STEP * 1e-6):
        raise StudyError(f"the DC step has points {list(sweep)}, not -{STEP:g}, 0, {STEP:g} V")
    return sweep


def central_slope(sweep, values):
    """Slope of values against a -h, 0, +h sweep, by the central difference."""
    sweep = check_step(sweep)
    values = np.asarray(values, dtype=float)
    if values.shape != (3,):
        raise StudyError(f"the DC step has {values.size} values, not 3")
    return float((values[2] - values[0]) / (sweep[2] - sweep[0]))


def sweep_of(vectors):
    names = [name for name in vectors if name.startswith("v(v-sweep)") or name == "v-sweep"]
    if len(names) != 1:
        raise StudyError(f"the run has no single sweep vector among {sorted(vectors)}")
    return check_step(vectors[names[0]])


def pair_step(vectors, tag=""):
    """Transconductance, drain current and both resistors of a pair's DC step."""
    sweep = sweep_of(vectors)
    first, second = vector(vectors, f"i(vd1{tag})"), vector(vectors, f"i(vd2{tag})")
    drain = (first[1] + second[1]) / 2
    if not drain > 0:
        raise StudyError(f"the drain current at zero input is {drain:g} A, not positive")
    gain = central_slope(sweep, first - second)
    if not gain > 0:
        raise StudyError(f"the pair's transconductance is {gain:g} A/V, not positive")

    # each resistor from its own drop and current
    tail = vector(vectors, f"v(tail{tag})")
    result = {"transconductance_a_per_v": gain, "drain_current_a": float(drain),
              "tail_voltage_v": float(tail[1])}
    for side in ("1", "2"):
        drop = vector(vectors, f"v(s{side}{tag})") - tail
        current = vector(vectors, f"i(vr{side}{tag})")
        if not current[1] > 0:
            raise StudyError(f"resistor {side} carries {current[1]:g} A, not a positive current")
        result[f"source_voltage_{side}_v"] = float(drop[1] + tail[1])
        result[f"xr{side}_resistance_ohm"] = float(drop[1] / current[1])
        change = current[2] - current[0]
        moved = drop[2] - drop[0]
        result[f"xr{side}_incremental_ohm"] = float(moved / change) if moved and change else 0.0
    return result


def slope_factor(vectors, tag=""):
    """gms / gm of the follower: the gate step over the source step it gives."""
    sweep = sweep_of(vectors)
    follow = central_slope(sweep, vector(vectors, f"v(sf{tag})")) * 2
    if not follow > 0:
        raise StudyError(f"the follower's source moves {follow:g} times its gate")
    factor = 1 / follow
    low, high = SLOPE_FACTOR_RANGE
    if not low < factor < high:
        raise StudyError(f"slope factor gms / gm = {factor:.4g} lies outside {low:g} to {high:g}")
    return factor


def fit_line(lengths, resistances):
    """End resistance and resistance per length of a least-squares line through (length, R)."""
    lengths = np.asarray(lengths, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if lengths.shape != resistances.shape or lengths.ndim != 1:
        raise StudyError("lengths and resistances must be vectors of equal length")
    if not (np.all(np.isfinite(lengths)) and np.all(np.isfinite(resistances))):
        raise StudyError("a length or resistance is not finite")
    if len(np.unique(lengths)) < 2:
        raise StudyError(f"a line needs two different lengths, not {list(lengths)}")
    per_length, end = np.polyfit(lengths, resistances, 1)
    if not per_length > 0:
        raise StudyError(f"the resistance falls with length ({per_length:g} ohm/m)")
    worst = float(np.max(np.abs(resistances - (end + per_length * lengths)) / resistances))
    return float(end), float(per_length), worst


def length_for(resistance, end, per_length):
    """Drawn length on the grid for a resistance, within the kit's minimum length."""
    length = round((resistance - end) / per_length / LENGTH_GRID) * LENGTH_GRID
    if length < MIN_LENGTH - LENGTH_GRID / 2:
        raise StudyError(f"{resistance:.4g} ohm needs a length of {length * 1e6:.3f} um, "
                         f"below the rppd minimum of {MIN_LENGTH * 1e6:g} um")
    return length


def check_loop_gain(target, reached):
    if abs(reached - target) > LOOP_GAIN_TOLERANCE * target:
        raise StudyError(f"loop gain {reached:.4g} misses its target {target:g} by more than "
                         f"{LOOP_GAIN_TOLERANCE:.0%}")
    return reached


# Harmonics

def tone_figures(vectors, tag=""):
    """Swing x, fundamental, HD2 and HD3 of the differential drain current of a transient."""
    first, second = vector(vectors, f"i(vd1{tag})"), vector(vectors, f"i(vd2{tag})")
    times = vector(vectors, "time")
    settle = SETTLE_PERIODS / FREQUENCY
    try:
        found = spectrum.harmonics_dbc(times, first - second, FREQUENCY, settle)
        _, mean = spectrum.record(times, (first + second) / 2, FREQUENCY, settle)
    except SpectrumError as error:
        raise StudyError(str(error)) from None
    drain = float(mean.mean())
    if not drain > 0:
        raise StudyError(f"the mean drain current is {drain:g} A, not positive")
    return {"swing_x": found["fundamental"] / (2 * drain), "fundamental_a": found["fundamental"],
            "hd2_dbc": found[2], "hd3_dbc": found[3]}


def amplitude_for(swing, drain, gain):
    """Peak differential input that swings one device by swing times its DC current."""
    return 2 * swing * drain / gain


def model_figures(gm, drain, swing, loop_gain):
    """The square-law pair at the measured overdrive, degenerated by loop gain T."""
    overdrive = 2 * drain / gm
    b1, b2, b3 = sansen.feedback(*sansen.power_series("mos_pair", drain, overdrive), loop_gain)
    return {
        "model_b1_a_per_v": b1,
        "model_b2_a_per_v2": b2,
        "model_b3_a_per_v3": b3,
        "model_b1_over_a1": 1 / (1 + loop_gain),
        "model_hd2_ratio": sansen.hd2("mos_pair", swing, loop_gain),
        "model_hd3_dbc": 20 * math.log10(sansen.hd3("mos_pair", swing, loop_gain)),
    }


def hd3_ratio_db(hd3_dbc, swing, reference_dbc, reference_swing):
    """HD3 over the undegenerated HD3, each scaled to one swing as x^2."""
    for value in (swing, reference_swing):
        if not value > 0:
            raise StudyError(f"swing {value:g} is not positive")
    return hd3_dbc - reference_dbc - 40 * math.log10(swing / reference_swing)


def largest(points):
    """The point of greatest loop gain."""
    if not points:
        raise StudyError("no degenerated point")
    return max(points, key=lambda point: point["loop_gain"])


def nonlinearity_shows(rppd_ratio_db, ideal_ratio_db):
    return abs(rppd_ratio_db - ideal_ratio_db) > NONLINEARITY_LIMIT_DB


def finite(value):
    return value if value is None or math.isfinite(value) else None


# Study

def run(folder, workers=None):
    """Every figure of the degeneration study, measured and modelled, by name with its unit."""
    folder = Path(folder)
    start = time.monotonic()
    runs = 0

    # measure gm, ID, the slope factor and the rppd line
    print("degeneration: undegenerated pair, follower and rppd calibration")
    raws = runner.run_all({"t0_dc": pair_dc_deck("pair_abba A devices, sources joined", None),
                           "follower_dc": follower_deck(),
                           "calibration_dc": calibration_deck()}, folder, workers)
    runs += len(raws)
    reference = pair_step(runner.read_sweep(raws["t0_dc"]))
    gm = reference["transconductance_a_per_v"]
    drain = reference["drain_current_a"]
    factor = slope_factor(runner.read_sweep(raws["follower_dc"]))
    gms = factor * gm
    calibration = runner.read_sweep(raws["calibration_dc"])
    resistances = [(vector(calibration, f"v(c{index})")[0] - CALIBRATION_BASE) / (TAIL / 2)
                   for index in range(len(CALIBRATION_LENGTHS))]
    end, per_length, fit_error = fit_line(CALIBRATION_LENGTHS, resistances)
    print(f"degeneration: gm {gm * 1e3:.4f} mS, ID {drain * 1e6:.3f} uA, Vov {2 * drain / gm * 1e3:.1f} mV, "
          f"gms / gm {factor:.4f}, rppd {end:.1f} ohm + {per_length * 1e-6:.2f} ohm/um")

    # size the rppd of each loop gain and step every degenerated pair
    lengths = {target: length_for(target / gms, end, per_length) for target in TARGETS if target > 0}
    decks = {f"t{index}_dc": pair_dc_deck(f"pair_abba A devices, rppd l={length:.4g}", ("rppd", length))
             for index, length in enumerate(lengths.values(), 1)}
    raws.update(runner.run_all(decks, folder, workers))
    runs += len(decks)
    points = [dict(target_loop_gain=0.0, resistor_length_m=0.0, **reference, loop_gain=0.0, gm_rs=0.0)]
    for index, (target, length) in enumerate(lengths.items(), 1):
        step = pair_step(runner.read_sweep(raws[f"t{index}_dc"]))
        incremental = (step["xr1_incremental_ohm"] + step["xr2_incremental_ohm"]) / 2
        loop_gain = check_loop_gain(target, gms * incremental)
        points.append(dict(target_loop_gain=target, resistor_length_m=length, **step,
                           loop_gain=loop_gain, gm_rs=gm * incremental))
        print(f"degeneration: l {length * 1e6:.2f} um, R {step['xr1_resistance_ohm']:.1f} ohm "
              f"(incremental {incremental:.1f}), T {loop_gain:.3f}, gm RS {gm * incremental:.3f}, "
              f"b1/a1 {step['transconductance_a_per_v'] / gm:.4f}")

    # drive every pair to the same swing, and an ideal resistor beside the largest rppd
    top = largest(points[1:])
    ideal = (top["xr1_incremental_ohm"] + top["xr2_incremental_ohm"]) / 2
    decks = {"ideal_dc": pair_dc_deck(f"pair_abba A devices, ideal {ideal:.6g} ohm", ("ideal", ideal)),
             "ideal_tran": pair_tran_deck(f"pair_abba A devices, ideal {ideal:.6g} ohm", ("ideal", ideal),
                                          amplitude_for(SWING, top["drain_current_a"],
                                                        top["transconductance_a_per_v"]))}
    for index, point in enumerate(points):
        resistor = ("rppd", point["resistor_length_m"]) if index else None
        point["input_amplitude_v"] = amplitude_for(SWING, point["drain_current_a"],
                                                   point["transconductance_a_per_v"])
        decks[f"t{index}_tran"] = pair_tran_deck(f"pair_abba degenerated to T={point['target_loop_gain']:g}",
                                                 resistor, point["input_amplitude_v"])
    raws.update(runner.run_all(decks, folder, workers))
    runs += len(decks)

    # read the harmonics beside the model
    for index, point in enumerate(points):
        point.update(tone_figures(runner.read_transient(raws[f"t{index}_tran"])))
        point["b1_over_a1"] = point["transconductance_a_per_v"] / gm
        point["b3_magnitude_from_hd3_a_per_v3"] = (4 * point["transconductance_a_per_v"]
                                                   * 10 ** (point["hd3_dbc"] / 20)
                                                   / point["input_amplitude_v"] ** 2)
        point.update(model_figures(gm, drain, point["swing_x"], point["loop_gain"]))
        point["hd3_ratio_db"] = hd3_ratio_db(point["hd3_dbc"], point["swing_x"],
                                             points[0]["hd3_dbc"], points[0]["swing_x"])
        point["model_hd3_ratio_db"] = -20 * math.log10(1 + point["loop_gain"])
        point["hd2_dbc"] = finite(point["hd2_dbc"])
        print(f"degeneration: T {point['loop_gain']:.3f}: x {point['swing_x']:.4f}, "
              f"HD2 {point['hd2_dbc'] if point['hd2_dbc'] is None else round(point['hd2_dbc'], 1)} dBc, "
              f"HD3 {point['hd3_dbc']:.2f} dBc (model {point['model_hd3_dbc']:.2f}), "
              f"HD3(T)/HD3(0) {point['hd3_ratio_db']:.2f} dB (model {point['model_hd3_ratio_db']:.2f})")

    # compare the largest rppd with the ideal resistor
    step = pair_step(runner.read_sweep(raws["ideal_dc"]))
    tone = tone_figures(runner.read_transient(raws["ideal_tran"]))
    ideal_ratio = hd3_ratio_db(tone["hd3_dbc"], tone["swing_x"], points[0]["hd3_dbc"], points[0]["swing_x"])
    probe = {
        "resistance_ohm": ideal,
        "loop_gain": gms * ideal,
        "b1_over_a1": step["transconductance_a_per_v"] / gm,
        "swing_x": tone["swing_x"],
        "hd2_dbc": finite(tone["hd2_dbc"]),
        "hd3_dbc": tone["hd3_dbc"],
        "hd3_ratio_db": ideal_ratio,
        "rppd_hd3_ratio_db": top["hd3_ratio_db"],
        "rppd_minus_ideal_hd3_db": top["hd3_ratio_db"] - ideal_ratio,
        "rppd_nonlinearity_shows": nonlinearity_shows(top["hd3_ratio_db"], ideal_ratio),
        "limit_db": NONLINEARITY_LIMIT_DB,
    }
    print(f"degeneration: ideal {ideal:.1f} ohm at T {probe['loop_gain']:.3f}: HD3 {tone['hd3_dbc']:.2f} dBc, "
          f"rppd minus ideal {probe['rppd_minus_ideal_hd3_db']:+.2f} dB")

    elapsed = time.monotonic() - start
    print(f"degeneration: {runs} runs in {elapsed:.0f} s")
    return {
        "process": "tt",
        "temperature_c": 27,
        "frequency_hz": FREQUENCY,
        "target_swing_x": SWING,
        "tail_current_a": TAIL,
        "gm_a_per_v": gm,
        "drain_current_a": drain,
        "overdrive_v": 2 * drain / gm,
        "gm_over_id_per_v": gm / drain,
        "slope_factor": factor,
        "source_transconductance_a_per_v": gms,
        "rppd_width_m": WIDTH,
        "rppd_end_resistance_ohm": end,
        "rppd_resistance_per_length_ohm_per_m": per_length,
        "rppd_sheet_resistance_ohm": per_length * WIDTH,
        "rppd_fit_error_ratio": fit_error,
        "points": points,
        "ideal_resistor": probe,
        "runs": runs,
        "workers": workers or os.cpu_count(),
        "run_time_s": elapsed,
    }


# Figure

def plot(results, path, stamp):
    """HD3, b1/a1 and HD3(T)/HD3(0) against the loop gain, in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = results["points"]
    gains = np.array([point["loop_gain"] for point in points])
    curve = np.linspace(0, gains.max() * 1.05, 200)
    probe = results["ideal_resistor"]
    factor = results["slope_factor"]

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(14, 4.6))

    # plot HD3 against loop gain
    left.plot(gains, [point["hd3_dbc"] for point in points], "o-", label="measured, rppd")
    left.plot(gains, [point["model_hd3_dbc"] for point in points], "s--", mfc="none",
              label="square law, $x^2/32(1+T)$")
    left.plot([probe["loop_gain"]], [probe["hd3_dbc"]], "x", ms=9, color="k", label="measured, ideal resistor")
    left.set(xlabel="loop gain T = gms RS", ylabel="HD3 (dBc)", title=f"HD3 at x = {results['target_swing_x']:g}")
    left.legend(fontsize=8)

    # plot the effective transconductance
    middle.plot(gains, [point["b1_over_a1"] for point in points], "o", label="measured b1/a1")
    middle.plot(curve, 1 / (1 + curve), "-", label="1/(1+T)")
    middle.plot(curve, 1 / (1 + curve / factor), ":", color="gray",
                label="1/(1+gm RS), body effect left out")
    middle.set(xlabel="loop gain T = gms RS", ylabel="b1 / a1", title="effective transconductance")
    middle.legend(fontsize=8)

    # plot HD3 relative to the joined sources
    right.plot(gains, [point["hd3_ratio_db"] for point in points], "o-", label="measured, rppd")
    right.plot(curve, -20 * np.log10(1 + curve), "-", label="1/(1+T)")
    right.plot([probe["loop_gain"]], [probe["hd3_ratio_db"]], "x", ms=9, color="k",
               label="measured, ideal resistor")
    right.set(xlabel="loop gain T = gms RS", ylabel="HD3(T) / HD3(0) (dB)",
              title="HD3 against the undegenerated pair")
    right.legend(fontsize=8)

    for axes in (left, middle, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"pair_abba degenerated by rppd, gm {results['gm_a_per_v'] * 1e3:.3f} mS, "
                    f"ID {results['drain_current_a'] * 1e6:.2f} uA, gms/gm {factor:.3f}", fontsize=11)
    figure.text(0.01, 0.01, stamp, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=120)
    plt.close(figure)
